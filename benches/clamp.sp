TUSMI gate-line clamp alone, x swept from 0 V to 1.6 V
* ------------------------------------------------------------------------------
* clamp.sp    Gate-line clamp threshold and currents
* ------------------------------------------------------------------------------
.include cells/tusmi_clamp.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* G is held at 0.75 V, near its value in use, so that the clamp's current into
* it can be read at both ends of the sweep.
Vdd   vdd   0     {vdd}
Vx    x     0     0
Vg    g     0     0.75

XDUT  x g vdd 0 tusmi_clamp

* ------------------------------------------------------------------------------
* Threshold, and the currents with x at vss and at 0.77 V
* ------------------------------------------------------------------------------
* 0.77 V lies just under the lowest x of the sink in use, 0.78 V (vdd less the
* largest room at iref, sf, 1.98 V, 125 C, extracted core). The threshold is x
* where k crosses half the supply.
.control
dc Vx 0 1.6 1m
let vx = v(x)
let vk = v(xdut.k)
let ig = -i(Vg)
let idd = -i(Vdd)
let n = length(vx)
let half = v(vdd)[0]/2

* first point at or above 0.77 V
let k = 0
while vx[k] lt 0.77 - 1u
  let k = k + 1
end
let ig_on_ua = ig[0]*1e6
let ig_off_pa = ig[k]*1e12
let idd_na = idd[k]*1e9

* first point where k has fallen below half the supply, interpolated
let j = 1
while j < n - 1
  if vk[j] lt half
    break
  end
  let j = j + 1
end
if vk[j] ge half
  echo "clamp: k never falls below half the supply"
  quit 1
end
let xth_v = vx[j-1] + (vx[j] - vx[j-1])*(vk[j-1] - half)/(vk[j-1] - vk[j])
echo "xth_v = $&xth_v"
echo "ig_on_ua = $&ig_on_ua"
echo "ig_off_pa = $&ig_off_pa"
echo "idd_na = $&idd_na"
.endc
.end
