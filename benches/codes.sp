TUSMI current at every code against 5 uA x (code + 1) / (1 + range), out at 1.0 V
* ------------------------------------------------------------------------------
* codes.sp    Code linearity testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Vsel holds the code as a voltage, so that one DC sweep from 0 to 7 steps
* through every code. Each bit driver reads its bit from it.
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vsel  sel   0     7
Bc0   c0    0     V = {vdd}*(floor(v(sel) + 0.5) - 2*floor(v(sel)/2 + 0.25))
Rc0   c0    code0 1k
Bc1   c1    0     V = {vdd}*(floor(v(sel)/2 + 0.25) - 2*floor(v(sel)/4 + 0.125))
Rc1   c1    code1 1k
Bc2   c2    0     V = {vdd}*floor(v(sel)/4 + 0.125)
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k
.csparam range_param={range}

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check and linearity
* ------------------------------------------------------------------------------
* The code-7 current is printed first and always. Nothing follows unless it is
* the range's full scale, 40 uA / (1 + range), within 2 %, and the deck still
* ends normally.
*
* An LSB is the range's unit, 5 uA / (1 + range), against the ideal and
* (I7 - I0)/7 against the end points, and every percentage is of the range's
* ideal full scale. Each worst is the value of largest magnitude, with its sign.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"
let unit_ua = 5/(1 + range_param)
let full_ua = 8*unit_ua

if abs(iout_ua/full_ua - 1) lt 0.02
  dc Vsel 0 7 1
  let unit_ua = 5/(1 + range_param)
  let full_ua = 8*unit_ua
  let code = v(sel)
  let icode_ua = -i(Vout)*1e6
  let k = 0
  while k < 8
    set codename = "$&k"
    let i_ua = icode_ua[k]
    echo "i_code{$codename}_ua = $&i_ua"
    let k = k + 1
  end

  * against the range's unit x (code + 1)
  let inl = icode_ua/unit_ua - (code + 1)
  let inl_lsb = vecmax(inl)*(vecmax(inl) ge -vecmin(inl)) + vecmin(inl)*(vecmax(inl) lt -vecmin(inl))
  let inl_pct = inl_lsb*unit_ua/full_ua*100

  * against the line through codes 0 and 7
  let lsb_ua = (icode_ua[7] - icode_ua[0])/7
  let inl_end = (icode_ua - icode_ua[0])/lsb_ua - code
  let inl_end_lsb = vecmax(inl_end)*(vecmax(inl_end) ge -vecmin(inl_end)) + vecmin(inl_end)*(vecmax(inl_end) lt -vecmin(inl_end))
  let inl_end_pct = inl_end_lsb*lsb_ua/full_ua*100

  * steps between neighbouring codes
  let dnl = (icode_ua[1,7] - icode_ua[0,6])/lsb_ua - 1
  let dnl_lsb = vecmax(dnl)*(vecmax(dnl) ge -vecmin(dnl)) + vecmin(dnl)*(vecmax(dnl) lt -vecmin(dnl))

  echo "inl_lsb = $&inl_lsb"
  echo "inl_pct = $&inl_pct"
  echo "inl_end_lsb = $&inl_end_lsb"
  echo "inl_end_pct = $&inl_end_pct"
  echo "dnl_lsb = $&dnl_lsb"
else
  echo "codes: code 7 carries $&iout_ua uA, not $&full_ua uA within 2 %, so no linearity is printed"
end
.endc
.end
