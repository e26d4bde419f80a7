cccii_p voltage transfer from y to x
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
* The kit runs in the HSPICE compatibility mode of ngspice, where every point of a dc sweep is
* a new operating-point search, so the sweep has only 60 steps, and the edges of the range are
* interpolated between them.
op
let supply = v(vdd)
let step = supply/60
set top = "$&supply"
set increment = "$&step"
dc vy 0 $top $increment

let vy = v(y)
let gain = deriv(v(x))
let middle = 30
let last = length(gain) - 1
let beta = gain[middle]
print beta

* walk out from vdd/2 while the slope holds
let low = middle
let high = middle
let ylow = vy[middle]
let yhigh = vy[middle]
if beta >= 0.95
  while low > 0
    if gain[low - 1] < 0.95
      break
    end
    let low = low - 1
  end
  let ylow = vy[low]
  if low > 0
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
let range_pct = 100*(yhigh - ylow)/$top
print range_pct
.endc
.end
