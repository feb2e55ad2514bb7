TUSMI supply current, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* supply.sp    Supply current testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The reference and the code pins have their own sources, so Vdd carries the
* sink's own current alone.
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check and idle current from a transient
* ------------------------------------------------------------------------------
* The current is printed first and always. No supply current follows unless
* code 7 carries the range's full scale, 40 uA / (1 + range), within 2 %,
* because a starved or mis-coded sink also draws less, and the deck still ends
* normally so that its current row judges it. The full scale comes from the
* parameter, not from the range pin, which a fault could move with the current.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

* Gear integration, because the trapezoidal rule rang here and gave code 1 a
* false 16 % error that a finer step only shrank.
if abs(iout_ua/fullscale_ua - 1) lt 0.02
  option method=gear
  tran 0.1u 20u
  let isup = -i(Vdd)
  meas tran idd_a avg isup from=10u to=20u
  let idd = idd_a*1e6
  echo "idd = $&idd"
else
  echo "supply: code 7 carries $&iout_ua uA, not $&fullscale_ua uA within 2 %, so no supply current is printed"
end
.endc
.end
