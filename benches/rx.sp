cccii_p x resistance against bias current
* io is not used, as each instance has its own fixed bias
.param io=20u

vsup vdd 0 {vdd}
vy y 0 {vdd/2}
vz z 0 {vdd/2}

iib2 vdd ib2 2u
ix2 0 x2 dc 0 ac 1
xdut2 vdd 0 y x2 z ib2 cccii_p

iib20 vdd ib20 20u
ix20 0 x20 dc 0 ac 1
xdut20 vdd 0 y x20 z ib20 cccii_p

iib50 vdd ib50 50u
ix50 0 x50 dc 0 ac 1
xdut50 vdd 0 y x50 z ib50 cccii_p

.control
ac lin 1 10k 10k
let rx_io2_kohm = mag(v(x2))/1e3
let rx_io20_kohm = mag(v(x20))/1e3
let rx_io50_kohm = mag(v(x50))/1e3
let rx_ratio = rx_io2_kohm/rx_io50_kohm
print rx_io2_kohm rx_io20_kohm rx_io50_kohm rx_ratio
.endc
.end
