cccii_p small-step settling
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 pwl(0 {vdd/2} 0.1u {vdd/2} 0.101u {vdd/2 + 10m})
vz z 0 pwl(0 {vdd/2} 2.2u {vdd/2} 2.201u {vdd/2 + 10m})
ix 0 x pwl(0 0 4.3u 0 4.301u 1u)
xdut vdd 0 y x z ib cccii_p

.control
tran 2n 6.3u 0 2n
let iz = -i(vz)

* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
let idd_share = -i(vsup)[0]/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

* The steps of vy, vz and ix start 2.1 us apart, and each is watched for 2 us. The current
* step comes last, so that the voltage steps see ix = 0. A response smaller than its floor
* (0.1 mV of vx, 10 nA of iz) is taken against the floor, so that solver noise on a response
* that is nearly zero does not read as ringing. Peak-to-peak is taken as max - min, because a
* pp measure of exactly zero, as a settled tail can give, voids the run.
foreach start 0.1u 2.2u 4.3u
  let begin = $start
  let tail = begin + 1.6u
  let end = begin + 2u
  set begin = "$&begin"
  set tail = "$&tail"
  set end = "$&end"

  meas tran vx_high max v(x) from=$begin to=$end
  meas tran vx_low min v(x) from=$begin to=$end
  meas tran vx_tail_high max v(x) from=$tail to=$end
  meas tran vx_tail_low min v(x) from=$tail to=$end
  let ring_pct = $live*100*(vx_tail_high - vx_tail_low)/max(vx_high - vx_low, 0.1m)
  print ring_pct

  meas tran iz_high max iz from=$begin to=$end
  meas tran iz_low min iz from=$begin to=$end
  meas tran iz_tail_high max iz from=$tail to=$end
  meas tran iz_tail_low min iz from=$tail to=$end
  let ring_pct = $live*100*(iz_tail_high - iz_tail_low)/max(iz_high - iz_low, 10n)
  print ring_pct
end
.endc
.end
