cccii_p z output resistance
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 dc {vdd/2} ac 1
xdut vdd 0 y x z ib cccii_p

.control
ac lin 1 1k 1k
let rz_mohm = 1e-6/mag(i(vz))
print rz_mohm
.endc
.end
