TUSMI full scale and room at iref for references of 10 uA to 30 uA, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* refrange.sp    Reference current range testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Vrm reads the reference source's current for the ratio.
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Vrm   rs    rsi   0
Iref  rsi   iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check and reference sweep
* ------------------------------------------------------------------------------
* The current at 20 uA is printed first and always. Nothing follows unless
* code 7 carries 40 uA within 2 %, and the deck still ends normally.
*
* The ratio counts the shunt's current into the reference. The room is what a
* reference source between vdd and iref is left with.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/40 - 1) lt 0.02
  dc Iref 10u 30u 5u
  let iin = i(Vrm) + (v(rs) - v(iref))/20Meg
  let fullscale_ua = -i(Vout)*1e6
  let ratio = -i(Vout)/iin
  let room_v = v(vdd) - v(iref)
  let k = 0
  while k < length(room_v)
    let ref_ua = 10 + 5*k
    set refname = "$&ref_ua"
    let fs = fullscale_ua[k]
    let r = ratio[k]
    let room = room_v[k]
    echo "fs_ref{$refname}_ua = $&fs"
    echo "ratio_ref{$refname} = $&r"
    echo "room_ref{$refname}_v = $&room"
    let k = k + 1
  end
  let room_min_v = vecmin(room_v)
  echo "room_min_v = $&room_min_v"
else
  echo "refrange: code 7 carries $&iout_ua uA, not 40 uA within 2 %, so no sweep is printed"
end
.endc
.end
