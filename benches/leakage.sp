TUSMI off-state leakage into out at 1.6 V, iref held at vss, and unpowered
* ------------------------------------------------------------------------------
* leakage.sp    Off-state and unpowered output current testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Rhold pulls iref to vss when altered down to 1 mOhm, and its 1 TOhm in the
* normal case draws under 2 pA from the pin.
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Rhold iref  0     1T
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
* Full-scale check, then the off and unpowered currents
* ------------------------------------------------------------------------------
* The current is printed first and always. No leakage follows unless code 7
* carries the range's full scale, 40 uA / (1 + range), within 2 %, because a
* dead sink also leaks little, and the deck still ends normally so that a row
* on the current judges it.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/fullscale_ua - 1) lt 0.02
  * iref held at vss, code 7
  alter Rhold = 1m
  alter Vout dc = 1.6
  op
  let leak_code7_na = -i(Vout)*1e9
  echo "leak_code7_na = $&leak_code7_na"

  * iref held at vss, code 0
  alter Vc0 dc = 0
  alter Vc1 dc = 0
  alter Vc2 dc = 0
  op
  let leak_code0_na = -i(Vout)*1e9
  echo "leak_code0_na = $&leak_code0_na"

  * supply, reference and code pins at 0 V
  * The iref pin is released, so it floats with the rest of the dead sink. At
  * 1.6 V the junctions from out to the n-wells on vdd conduct fully; 0.3 V is
  * the absolute maximum above vdd that the datasheet gives.
  alter Rhold = 1T
  alter Iref dc = 0
  alter Vrs dc = 0
  alter Vdd dc = 0
  op
  let iout_unpowered_ma = -i(Vout)*1e3
  echo "iout_unpowered_ma = $&iout_unpowered_ma"
  alter Vout dc = 0.3
  op
  let iout_unpowered_0v3_na = -i(Vout)*1e9
  echo "iout_unpowered_0v3_na = $&iout_unpowered_0v3_na"
else
  echo "leakage: code 7 carries $&iout_ua uA, not $&fullscale_ua uA within 2 %, so no leakage is printed"
end
.endc
.end
