TUSMI output headroom, out swept from 0.35 V to 1.6 V at one code
* ------------------------------------------------------------------------------
* headroom.sp    Output headroom testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
.param code = 7
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd*bit0}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd*bit1}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd*bit2}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Sweep and measures
* ------------------------------------------------------------------------------
.control
dc Vout 0.35 1.6 0.01
let iout = -i(Vout)
meas dc inom find iout at=1.0
if inom <= 0
  echo "headroom: no current at 1.0 V"
  quit 1
end
let dev = abs(iout/inom - 1)*100
let from045 = v(out) gt 0.4499
let dev_pct = vecmax(dev*from045)
let dev_035_pct = vecmax(dev)
echo "dev_pct = $&dev_pct"
echo "dev_035_pct = $&dev_035_pct"
.endc
.end
