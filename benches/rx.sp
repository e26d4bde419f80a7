cccii_p x resistance against bias current
* io is not used, as each instance has its own fixed bias
.param io=20u

* each instance and its bias draw through an ammeter of their own
vsup vdd 0 {vdd}
vy y 0 {vdd/2}
vz z 0 {vdd/2}

vsup2 vdd vdd2 0
iib2 vdd2 ib2 2u
ix2 0 x2 dc 0 ac 1
xdut2 vdd2 0 y x2 z ib2 cccii_p

vsup20 vdd vdd20 0
iib20 vdd20 ib20 20u
ix20 0 x20 dc 0 ac 1
xdut20 vdd20 0 y x20 z ib20 cccii_p

vsup50 vdd vdd50 0
iib50 vdd50 ib50 50u
ix50 0 x50 dc 0 ac 1
xdut50 vdd50 0 y x50 z ib50 cccii_p

.control
* dead-state guard: an instance drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
op
let share2 = i(vsup2)/(7.65*@iib2[dc])
let share20 = i(vsup20)/(7.65*@iib20[dc])
let share50 = i(vsup50)/(7.65*@iib50[dc])
let idd_share = min(min(share2, share20), share50)
print idd_share
if idd_share >= 0.5
  set live = 1
end

ac lin 1 10k 10k
let rx_io2_kohm = $live*mag(v(x2))/1e3
let rx_io20_kohm = $live*mag(v(x20))/1e3
let rx_io50_kohm = $live*mag(v(x50))/1e3
let rx_ratio = rx_io2_kohm/rx_io50_kohm
print rx_io2_kohm rx_io20_kohm rx_io50_kohm rx_ratio
.endc
.end
