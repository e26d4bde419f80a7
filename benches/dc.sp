cccii_p current gain, offset and supply current
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
ix 0 xin dc 0
vxm xin x 0
xdut vdd 0 y x z ib cccii_p

.control
* The kit runs in the HSPICE compatibility mode of ngspice, where every point of a dc sweep is a
* new operating-point search, so the sweep holds only the three points that the figures read.
dc ix -10u 10u 10u
let ixs = i(vxm)
let izs = -i(vz)
let idds = -i(vsup)

* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
let idd_share = vecmin(idds)/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

let alpha = $live*(izs[2] - izs[0])/(ixs[2] - ixs[0])
let vos_mv = $live*(v(x)[1] - v(y)[1])*1e3
let idd_ua = $live*idds[1]*1e6
print alpha vos_mv idd_ua
.endc
.end
