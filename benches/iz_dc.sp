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
dc ix -10u 10u 1u

* least-squares slope of iz against ix
let ixs = i(vxm)
let izs = -i(vz)
let dx = ixs - mean(ixs)
let alpha = mean(dx*(izs - mean(izs)))/mean(dx*dx)
print alpha
.endc
.end
