TUSMI recovery from a 10 us supply dip to 1.2 V, code 7
* ------------------------------------------------------------------------------
* startup_dip.sp    Supply dip recovery testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The transient starts from the operating point, settled at code 7. At 1 ms the
* supply falls to 1.2 V in 1 us, stays there for 10 us and is back at {vdd} at
* 1.012 ms. The reference's supply and the code bits dip with it, as they would
* from the same rail. The reference is a pfet mirror on that supply, whose diode
* takes an ideal 20 uA throughout, because an ideal source at iref has no
* compliance and lifts X far above vdd while the loop cannot take its current.
.param tdip = 1m

Vdd   vdd   0     pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})
Vrs   rs    0     pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})
Iset  rd    0     20u
* a long channel for output resistance, wide for a low V_SG
XMRD  rd    rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMRO  iref  rd    rs    rs    sky130_fd_pr__pfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})
Rc0   c0    code0 1k
Vc1   c1    0     pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})
Rc1   c1    code1 1k
Vc2   c2    0     pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})
Rc2   c2    code2 1k
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Least current in the dip, and error 3 ms after the supply is back
* ------------------------------------------------------------------------------
* The final value, taken at 7 ms, is printed first and always. Nothing follows
* unless it lies within 2 % of the range's full scale, 40 uA / (1 + range), and
* no error where X rises more than 0.3 V above vdd at any time, the absolute
* maximum that the datasheet gives, or unless the current moves by less than
* 0.2 % over the last 1 ms. The error is void too unless the current left its
* value before the dip by more than 0.1 % of the final value while the supply
* was down, because a dip that never reached the cell proves nothing.
* The mark lies well under the 0.55 % that the extracted sink moves at ff_hot,
* where it holds best. The deck still ends normally so that its current row
* judges it.
.control
option method=gear
save i(Vout) v(iref) v(vdd)
tran 1u 7m 0 5u

* dip times, as the sources above
let t_dip = 1m
let t_back = 1.012m
let t_stop = 7m
if time[length(time) - 1] lt t_stop - 1n
  echo "startup_dip: transient stopped early"
  quit 1
end

let iout = -i(Vout)
let n = length(iout)
let ifinal = iout[n-1]
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

let alive = abs(ifinal_ua/fullscale_ua - 1) lt 0.02
if alive = 0
  echo "startup_dip: $&ifinal_ua uA at 7 ms, not $&fullscale_ua uA within 2 %, so nothing more is printed"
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

  * current before the dip, and its least value and largest move while down
  let k = 1
  while time[k] lt t_dip
    let k = k + 1
  end
  let ibefore = iout[k]
  let down = (time gt t_dip)*(time le t_back)
  let imin_dip = vecmin(iout*down + ibefore*(1 - down))
  let ibefore_ua = ibefore*1e6
  let idip_ua = imin_dip*1e6
  let dip_move_pct = vecmax(abs(iout - ibefore)*down)/ifinal*100
  echo "ibefore_ua = $&ibefore_ua"
  echo "idip_ua = $&idip_ua"
  echo "dip_move_pct = $&dip_move_pct"

  let seen = dip_move_pct gt 0.1
  if seen = 0
    echo "startup_dip: the current moves by $&dip_move_pct % during the dip, under 0.1 %, so no error is printed"
  end
  if held = 0
    echo "startup_dip: X rises $&vx_over_v V above vdd, more than 0.3 V, so no error is printed"
  end
  if steady = 0
    echo "startup_dip: the current moves by $&drift_pct % over the last 1 ms, so no error is printed"
  end
  if seen*held*steady = 1
    * current 3 ms after the supply is back, between the samples around it
    let t_err = t_back + 3m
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
