cccii_p current gain from x to z
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
ix 0 xin dc 0
vxm xin x 0
xdut vdd 0 y x z ib cccii_p

.control
* The kit runs in the HSPICE compatibility mode of ngspice, where every point of a dc sweep is
* a new operating-point search, so the slope is taken between the end points only.
dc ix -10u 10u 20u
let ixs = i(vxm)
let izs = -i(vz)

* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
let idd_share = vecmin(-i(vsup))/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

let alpha = $live*(izs[1] - izs[0])/(ixs[1] - ixs[0])
print alpha
.endc
.end
