TUSMI model parameters, array with its gate line held
* ------------------------------------------------------------------------------
* array.sp    Array and master block bench for the model
* ------------------------------------------------------------------------------
* The filter is left out and G is driven from Y's operating point through a
* noiseless Rline and Cline. The model bench runs it twice. With Rline near
* zero, G is held and the run gives gm, the gates' capacitance and Y's noise,
* which is then the master's alone. With Rline and Cline set to the line's own
* impedance, the output noise is the array's own, cascode bias included, with
* the line loading G as in the sink, because the bias noise on the cascodes
* reaches G through the units' gate-drain capacitance. That run is made at
* code 7 and at code 0, as vcode sets.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     dc 1.0 ac 1
H1    sense 0     Vout 1
Vc0   c0    0     {vcode}
Rc0   c0    code0 1k
Vc1   c1    0     {vcode}
Rc1   c1    code1 1k
Vc2   c2    0     {vcode}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k
Vg    gx    gs    dc {vg} ac 1
Vdg   gs    0     0
Rline gx    g     {rline} noisy=0
Cline g     0     {cline}

* ------------------------------------------------------------------------------
* Core, bias branch, clamp, top-level wiring
* ------------------------------------------------------------------------------
XCORE iref iref y g cg out code0 code1 code2 range vdd 0 tusmi_core
XBIAS y    cg   vdd 0                              tusmi_bias
XCLMP iref g    vdd 0                              tusmi_clamp
XWIRE iref y    g   cg 0                           tusmi_wiring

* ------------------------------------------------------------------------------
* Transconductance, gate capacitance, array noise, master noise
* ------------------------------------------------------------------------------
.control
dc Vdg -1m 1m 0.5m
wrdata array_gm.txt -i(Vout)

ac lin 1 10k 10k
let cgate = imag(-i(Vdg))/(2*pi*10k)
echo "op_cgate = $&cgate"

noise v(sense) Vout dec 10 10 10meg 1
setplot previous
wrdata array_noise.txt onoise_spectrum

noise v(y) Vout dec 10 10 10meg 1
setplot previous
wrdata array_vy.txt onoise_spectrum
.endc
.end
