* startup_ramp_low.spice    Known-answer sink of 20 uA for the supply-ramp bench
* startup_ramp_settles.spice at half the current: 22 uA at 1.5 ms and 20 uA at
* 4.5 ms, so 20.333 uA, 1.667 % high, at 4 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 0 1m 0 1.5m 22 4.5m 20 7m 20)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
