TUSMI start-up with the reference arriving 1 ms after the supply, code 7
* ------------------------------------------------------------------------------
* startup.sp    Late-reference start-up testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The supply and the code bits ramp in 10 us. The reference, a pfet mirror on
* its own supply, takes its diode current from 1 ms to 1.01 ms, so the gate-line
* clamp holds G until then and lets go as x rises; the 20 MOhm shunt feeds iref
* from the start. An ideal source at iref would have no compliance and would
* lift X far above vdd while the loop cannot yet take its current.
Vdd   vdd   0     pwl(0 0 10u {vdd})
Vrs   rs    0     pwl(0 0 10u {vdd})
Iset  rd    0     pwl(0 0 1m 0 1.01m 20u)
* a long channel for output resistance, wide for a low V_SG
XMRD  rd    rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMRO  iref  rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 0 10u {vdd})
Rc0   c0    code0 1k
Vc1   c1    0     pwl(0 0 10u {vdd})
Rc1   c1    code1 1k
Vc2   c2    0     pwl(0 0 10u {vdd})
Rc2   c2    code2 1k
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Error 3 ms after the reference arrives, and settling time
* ------------------------------------------------------------------------------
* The final value, taken at 7 ms, is printed first and always. Nothing follows
* unless it lies within 2 % of the range's full scale, 40 uA / (1 + range). No
* figure follows where X rises more than 0.3 V above vdd at any time, the
* absolute maximum that the datasheet gives, or unless the current moves by
* less than 0.2 % over the last 1 ms, which a clamp chattering with the loop
* would not. The deck still ends normally so that its current row judges it.
.control
option method=gear
save i(Vout) v(iref) v(vdd)
tran 1u 7m 0 5u
let iout = -i(Vout)
let n = length(iout)
let ifinal = iout[n-1]
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

let t_ref = 1.01m
let alive = abs(ifinal_ua/fullscale_ua - 1) lt 0.02
if alive = 0
  echo "startup: $&ifinal_ua uA at 7 ms, not $&fullscale_ua uA within 2 %, so no error or time is printed"
else
  * X over the run, and its rise above vdd
  let vx_max_v = vecmax(v(iref))
  let vx_min_v = vecmin(v(iref))
  let vx_over_v = vecmax(v(iref) - v(vdd))
  echo "vx_max_v = $&vx_max_v"
  echo "vx_min_v = $&vx_min_v"
  let held = vx_over_v le 0.3

  * late drift
  let late = time ge 6m
  let imin_late = vecmin(iout*late + ifinal*(1 - late))
  let imax_late = vecmax(iout*late + ifinal*(1 - late))
  let drift_pct = (imax_late - imin_late)/ifinal*100
  echo "drift_pct = $&drift_pct"
  let steady = drift_pct lt 0.2

  if held = 0
    echo "startup: X rises $&vx_over_v V above vdd, more than 0.3 V, so no error or time is printed"
  end
  if steady = 0
    echo "startup: the current moves by $&drift_pct % over the last 1 ms, so no error or time is printed"
  end
  if held*steady = 1
    * error 3 ms after the reference has arrived, against the final value
    let k = 0
    while time[k] lt t_ref + 3m
      let k = k + 1
    end
    let err_3ms_pct = abs(iout[k]/ifinal - 1)*100
    echo "err_3ms_pct = $&err_3ms_pct"

    * last time outside 1 % of the final value, from the reference's arrival
    let outside = abs(iout/ifinal - 1) gt 0.01
    let tout = vecmax(time*outside)
    let k = 0
    let settle_ms = 0
    while k < n - 1
      if time[k] ge tout
        let settle_ms = (time[k + 1] - t_ref)*1e3
        break
      end
      let k = k + 1
    end
    echo "settle_ms = $&settle_ms"
  end
end
.endc
.end
