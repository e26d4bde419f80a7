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
ac dec 50 1k 10g
let alpha_ac = real(i(vzm)[0])
print alpha_ac

let gain = mag(i(vzm))/mag(i(vzm)[0])
meas ac bw_hz when gain=0.70710678 fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
