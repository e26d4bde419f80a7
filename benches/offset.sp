cccii_p offset of x against y
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
op
let vos_mv = (v(x) - v(y))*1e3
print vos_mv
.endc
.end
