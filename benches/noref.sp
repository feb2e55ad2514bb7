TUSMI output with no reference source, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* noref.sp    No-reference output current testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The reference source is left out and its 20 MOhm shunt kept, which alone
* feeds iref. The code bits come up with the supply.
Vdd   vdd   0     pwl(0 0 10u {vdd})
Vrs   rs    0     pwl(0 0 10u {vdd})
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 0 10u {vdd})
Rc0   c0    code0 1k
Vc1   c1    0     pwl(0 0 10u {vdd})
Rc1   c1    code1 1k
Vc2   c2    0     pwl(0 0 10u {vdd})
Rc2   c2    code2 1k
.param range=0
.csparam fullscale = {40u/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Output current at the end of the transient
* ------------------------------------------------------------------------------
.control
option method=gear
save i(Vout) v(iref) v(vdd)
tran 1u 5m 0 5u
let t_stop = 5m
if time[length(time) - 1] lt t_stop - 1n
  echo "noref: transient stopped early"
  quit 1
end

* late drift, as a share of the range's full scale, 40 uA / (1 + range)
* The figure is void unless the current has stopped moving, because a share
* read while it still rises would be low.
let iout = -i(Vout)
let ilast = iout[length(iout) - 1]
let late = time ge t_stop - 1m
let held = iout*late + ilast*(1 - late)
let drift_pct = (vecmax(held) - vecmin(held))/fullscale*100
echo "drift_pct = $&drift_pct"
let steady = drift_pct lt 0.02
if steady = 0
  echo "noref: the current moves by $&drift_pct % of full scale over the last 1 ms"
  quit 1
end

* mean of the last 100 us, as a share of the full scale
let tail = time ge t_stop - 100u
let iend = mean(iout*tail)/mean(tail)
let iout_pct = iend/fullscale*100
echo "iout_pct = $&iout_pct"

* shunt current through the mirror, 2 / (1 + range) x (VDD - V_X) / 20 MOhm
* This is what the sink would carry without its clamp. The clamp holds G while
* X stays this low, so iout_pct lies far under it. The mirror's gain and the
* full scale both halve in the low range, so the share does not depend on it.
let vx_v = mean(v(iref)*tail)/mean(tail)
let vdd_end = v(vdd)[length(time) - 1]
let shunt_pct = 2*(vdd_end - vx_v)/20e6/40u*100
echo "vx_v = $&vx_v"
echo "shunt_pct = $&shunt_pct"
.endc
.end
