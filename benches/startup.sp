TUSMI start-up with the reference arriving 1 ms after the supply, code 7
* ------------------------------------------------------------------------------
* startup.sp    Late-reference start-up testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The supply and the code bits ramp in 10 us. The reference source ramps from
* 1 ms to 1.01 ms, so the gate-line clamp holds G until then and lets go as x
* rises; the 20 MOhm shunt feeds iref from the start.
Vdd   vdd   0     pwl(0 0 10u {vdd})
Vrs   rs    0     pwl(0 0 10u {vdd})
Iref  rs    iref  pwl(0 0 1m 0 1.01m 20u)
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 0 10u {vdd})
Rc0   c0    code0 1k
Vc1   c1    0     pwl(0 0 10u {vdd})
Rc1   c1    code1 1k
Vc2   c2    0     pwl(0 0 10u {vdd})
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Error 3 ms after the reference arrives, and settling time
* ------------------------------------------------------------------------------
* The final value, taken at 7 ms, is printed first and always. Nothing follows
* unless it lies within 2 % of 40 uA, and no figure unless the current moves by
* less than 0.2 % over the last 1 ms, which a clamp chattering with the loop
* would not. The deck still ends normally so that its current row judges it.
.control
option method=gear
save i(Vout)
tran 1u 7m 0 5u
let iout = -i(Vout)
let n = length(iout)
let ifinal = iout[n-1]
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

let t_ref = 1.01m
let alive = abs(ifinal_ua/40 - 1) lt 0.02
if alive = 0
  echo "startup: $&ifinal_ua uA at 7 ms, not 40 uA within 2 %, so no error or time is printed"
else
  * late drift
  let late = time ge 6m
  let imin_late = vecmin(iout*late + ifinal*(1 - late))
  let imax_late = vecmax(iout*late + ifinal*(1 - late))
  let drift_pct = (imax_late - imin_late)/ifinal*100
  echo "drift_pct = $&drift_pct"
  let steady = drift_pct lt 0.2

  if steady = 0
    echo "startup: the current moves by $&drift_pct % over the last 1 ms, so no error or time is printed"
  else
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
