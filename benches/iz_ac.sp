cccii_p current gain bandwidth
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
ix 0 x dc 0 ac 1
vzm zl z 0
cl zl 0 0.5p
rl zl zmid 1k
vzmid zmid 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
op
let idd_share = -i(vsup)/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

ac dec 50 1k 10g
let alpha_ac = $live*real(i(vzm)[0])
print alpha_ac

let gain = $live*mag(i(vzm))/mag(i(vzm)[0])
meas ac bw_hz when gain=0.70710678 fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
