cccii_p offset of x against y
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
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

let vos_mv = $live*(v(x) - v(y))*1e3
print vos_mv
.endc
.end
