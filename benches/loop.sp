TUSMI Wilson loop gain, opened between x and xg
* ------------------------------------------------------------------------------
* loop.sp    Wilson loop-gain testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    x     20u
Rsh   rs    x     20Meg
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

* ------------------------------------------------------------------------------
* Sink with the loop opened
* ------------------------------------------------------------------------------
* The loop is broken at M3's gate and injected twice, a series voltage (Vinj)
* and a shunt current (Iinj), because neither side of the break is ideal. The
* two ratios combine into the loop gain exactly.
XCORE x  xg y g cg out code0 code1 code2 range vdd 0 tusmi_core
XBIAS y  cg vdd 0                              tusmi_bias
XFILT y  g  0                                  tusmi_filter
XCLMP x  g  vdd 0                              tusmi_clamp
Vinj  xg x  dc 0 ac 1
Iinj  0  x  dc 0 ac 0

* wiring of the top level, which the bench rebuilds to open the loop
XWIRE x  y  g  cg 0                            tusmi_wiring

* ------------------------------------------------------------------------------
* Phase margin
* ------------------------------------------------------------------------------
.control
* voltage ratio
ac dec 40 10 1g
let tv = -v(x)/v(xg)

* current ratio; i(Vinj) runs from xg to x, so -i(Vinj) is the current into xg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti = (1 + i(vinj))/(-i(vinj))

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
let t0_db = 20*log10(tmag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "t0_db = $&t0_db"

* the single voltage injection, for comparison
let tvmag = abs(ac1.tv)
let tvph = 180/pi*cph(ac1.tv)
meas ac ugf_v_hz when tvmag=1 fall=1
meas ac ph_v find tvph at=ugf_v_hz
let pm_v_deg = 180 + ph_v
echo "pm_v_deg = $&pm_v_deg"

set wr_singlescale
set wr_vecnames
wrdata loop.txt tmag tph
.endc
.end
