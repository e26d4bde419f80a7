cccii_p supply current
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
op
let idd_ua = -i(vsup)*1e6
print idd_ua
.endc
.end
