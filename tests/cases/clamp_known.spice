* clamp_known.spice    Known-answer clamp for the clamp bench
* k = vdd - 2 x crosses half the supply at x = 0.45 V at 1.8 V; the clamp
* draws (1 - x) uA from g, 1 uA at x = 0 and 0.23 uA at 0.77 V; the inverter
* draws 2 x nA from vdd, 1.54 nA at 0.77 V.
.subckt tusmi_clamp x g vdd vss
Bk    k    vss V = v(vdd) - 2*v(x)
Bg    g    vss I = 1u*(1 - v(x))
Bd    vdd  vss I = 2n*v(x)
.ends tusmi_clamp
