TUSMI full-scale to reference ratio, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* mismatch.sp    Ratio mismatch testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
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
.csparam nominal_ratio = {2/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Ratio against 2 / (1 + range)
* ------------------------------------------------------------------------------
* The shunt current is counted into the reference, so it does not count twice.
.control
op
let iout = -i(Vout)
let iin = 20u + (v(rs) - v(iref))/20Meg
let ratio_err_pct = (iout/(nominal_ratio*iin) - 1)*100
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
