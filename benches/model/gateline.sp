TUSMI model parameters, gate-line filter loaded by the array
* ------------------------------------------------------------------------------
* gateline.sp    Gate-line filter block bench for the model
* ------------------------------------------------------------------------------
* Vf drives the filter from Y's operating point, so G sees the array's gates
* biased as in the sink, at code 7 or code 0 as vcode sets. A second filter
* with 1 V across it gives Rf.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vcode}
Rc0   c0    code0 1k
Vc1   c1    0     {vcode}
Rc1   c1    code1 1k
Vc2   c2    0     {vcode}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k
Vf    yf    0     dc {vg} ac 1
Vra   ra    0     1
Vrb   rb    0     0

* ------------------------------------------------------------------------------
* Loaded filter, bare filter
* ------------------------------------------------------------------------------
XFILT yf   g    0                                  tusmi_filter
XCORE iref iref y g cg out code0 code1 code2 range vdd 0 tusmi_core
XBIAS y    cg   vdd 0                              tusmi_bias
XCLMP iref g    vdd 0                              tusmi_clamp
XWIRE iref y    g   cg 0                           tusmi_wiring
XRF   ra   rb   0                                  tusmi_filter

* ------------------------------------------------------------------------------
* Rf and the filter's response
* ------------------------------------------------------------------------------
.control
op
let rf = 1/i(Vrb)
echo "op_rf = $&rf"

ac dec 10 10 1meg
wrdata gateline_ac.txt v(g)
.endc
.end
