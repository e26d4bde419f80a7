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
let alpha = (izs[1] - izs[0])/(ixs[1] - ixs[0])
print alpha
.endc
.end
