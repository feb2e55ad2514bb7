TUSMI start-up on a 1 ms supply ramp with the reference, code 7
* ------------------------------------------------------------------------------
* startup_ramp.sp    Slow supply ramp start-up testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The supply, the reference's supply, the reference current and the code bits
* all ramp from zero over the same 1 ms, so the last of them arrives at 1 ms.
* The reference is a pfet mirror on its own supply, set by an ideal current into
* its diode, because an ideal source at iref has no compliance and lifts X far
* above vdd while the loop cannot yet take its current.
Vdd   vdd   0     pwl(0 0 1m {vdd})
Vrs   rs    0     pwl(0 0 1m {vdd})
Iset  rd    0     pwl(0 0 1m 20u)
* a long channel for output resistance, wide for a low V_SG
XMRD  rd    rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMRO  iref  rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 0 1m {vdd})
Rc0   c0    code0 1k
Vc1   c1    0     pwl(0 0 1m {vdd})
Rc1   c1    code1 1k
Vc2   c2    0     pwl(0 0 1m {vdd})
Rc2   c2    code2 1k
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Error 3 ms after the ramp
* ------------------------------------------------------------------------------
* The final value, taken at 7 ms, is printed first and always. Nothing follows
* unless it lies within 2 % of the range's full scale, 40 uA / (1 + range). No
* error follows where X rises more than 0.3 V above vdd at any time, the
* absolute maximum that the datasheet gives, or unless the current moves by
* less than 0.2 % over the last 1 ms. The deck still ends normally so that its
* current row judges it.
.control
option method=gear
save i(Vout) v(iref) v(vdd)
tran 1u 7m 0 5u

* end of the ramp, as the sources above
let t_ramp = 1m
let t_stop = 7m
if time[length(time) - 1] lt t_stop - 1n
  echo "startup_ramp: transient stopped early"
  quit 1
end

let iout = -i(Vout)
let n = length(iout)
let ifinal = iout[n-1]
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

let alive = abs(ifinal_ua/fullscale_ua - 1) lt 0.02
if alive = 0
  echo "startup_ramp: $&ifinal_ua uA at 7 ms, not $&fullscale_ua uA within 2 %, so no error is printed"
else
  * X over the run, and its rise above vdd
  let vx_max_v = vecmax(v(iref))
  let vx_min_v = vecmin(v(iref))
  let vx_over_v = vecmax(v(iref) - v(vdd))
  echo "vx_max_v = $&vx_max_v"
  echo "vx_min_v = $&vx_min_v"
  let held = vx_over_v le 0.3

  * late drift
  let late = time ge t_stop - 1m
  let imin_late = vecmin(iout*late + ifinal*(1 - late))
  let imax_late = vecmax(iout*late + ifinal*(1 - late))
  let drift_pct = (imax_late - imin_late)/ifinal*100
  let steady = drift_pct lt 0.2
  echo "drift_pct = $&drift_pct"

  if held = 0
    echo "startup_ramp: X rises $&vx_over_v V above vdd, more than 0.3 V, so no error is printed"
  end
  if steady = 0
    echo "startup_ramp: the current moves by $&drift_pct % over the last 1 ms, so no error is printed"
  end
  if held*steady = 1
    * current 3 ms after the ramp, between the samples around it
    let t_err = t_ramp + 3m
    let k = 1
    while time[k] lt t_err
      let k = k + 1
    end
    let share = (t_err - time[k-1])/(time[k] - time[k-1])
    let i_err = iout[k-1] + share*(iout[k] - iout[k-1])
    let err_3ms_pct = abs(i_err/ifinal - 1)*100
    echo "err_3ms_pct = $&err_3ms_pct"
  end
end
.endc
.end
