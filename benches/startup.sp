cccii_p current gain after power-up
.param io=20u

vsup vdd 0 pwl(0 0 10u {vdd})
iib vdd ib {io}
vy y 0 pwl(0 0 10u {vdd/2})
vz z 0 pwl(0 0 10u {vdd/2})
ix 0 x pwl(0 -5u 60u -5u 60.1u 5u)
xdut vdd 0 y x z ib cccii_p

.control
* every node starts at zero, so the block must start itself as vdd rises
tran 50n 80u 0 50n uic
meas tran ivz_before avg i(vz) from=50u to=60u
meas tran isup avg i(vsup) from=50u to=60u
meas tran ivz_after avg i(vz) from=70u to=80u

* dead-state guard: a block drawing under half of its designed 7.65 Io stayed in its second dc
* state, and alpha is then printed as zero, outside the row, rather than voiding the run, because a
* voided run is an error and not a miss of the row
let idd_share = -isup/(7.65*@iib[dc])
print idd_share
set live = 0
if idd_share >= 0.5
  set live = 1
end

let alpha = -$live*(ivz_after - ivz_before)/10u
print alpha
.endc
.end
