cccii_p voltage transfer from y to x
.param io=20u

vsup vdd 0 {vdd}
iib vdd ib {io}
vy y 0 {vdd/2}
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

.control
op
let supply = v(vdd)
let step = supply/300
set top = "$&supply"
set increment = "$&step"
dc vy 0 $top $increment

let gain = deriv(v(x))
let middle = 150
let beta = gain[middle]
print beta

* walk out from vdd/2 while the slope holds
let low = middle
let high = middle
if beta >= 0.95
  while low > 0
    if gain[low - 1] < 0.95
      break
    end
    let low = low - 1
  end
  while high < length(gain) - 1
    if gain[high + 1] < 0.95
      break
    end
    let high = high + 1
  end
end
let range_pct = 100*(v(y)[high] - v(y)[low])/$top
print range_pct
.endc
.end
