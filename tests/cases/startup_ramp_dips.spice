* startup_ramp_dips.spice    Known-answer sink for the supply-ramp bench, from below
* The mirror image of startup_ramp_settles.spice about 40 uA: 36 uA at 1.5 ms
* and 40 uA at 4.5 ms, so 39.333 uA, 1.667 % low, at 4 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 0 1m 0 1.5m 36 4.5m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
