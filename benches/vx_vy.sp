cccii_p voltage transfer from y to x
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 pwl(0 {vdd/2} 10u 0 110u {vdd})
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
* A slow ramp of vy stands in for a dc sweep, because the HSPICE compatibility mode of ngspice
* solves every point of a sweep as a new operating point, some only through the transient
* fallback. The ramp starts from the operating point at vdd/2, falls to 0 in 10 us and rises to
* vdd in 100 us, at most 20 mV/us, and the slope is read on the rising part.
tran 0.5u 110u 0 0.5u

* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
let idd_share = -i(vsup)[0]/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

let vy = v(y)
let gain = deriv(v(x))*100u/v(vdd)[0]
let last = length(gain) - 1
let low_end = 0
while time[low_end] < 10u
  let low_end = low_end + 1
end
let middle = low_end
while vy[middle] < v(vdd)[0]/2
  let middle = middle + 1
end
let beta = $live*gain[middle]
print beta

* walk out from vdd/2 while the slope holds
let low = middle
let high = middle
let ylow = vy[middle]
let yhigh = vy[middle]
if beta >= 0.95
  while low > low_end
    if gain[low - 1] < 0.95
      break
    end
    let low = low - 1
  end
  let ylow = vy[low]
  if low > low_end
    let ylow = vy[low] - (vy[low] - vy[low - 1])*(gain[low] - 0.95)/(gain[low] - gain[low - 1])
  end

  while high < last
    if gain[high + 1] < 0.95
      break
    end
    let high = high + 1
  end
  let yhigh = vy[high]
  if high < last
    let yhigh = vy[high] + (vy[high + 1] - vy[high])*(gain[high] - 0.95)/(gain[high] - gain[high + 1])
  end
end
let range_pct = $live*100*(yhigh - ylow)/v(vdd)[0]
print range_pct
.endc
.end
