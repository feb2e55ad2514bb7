* startup_ramp_settles.spice    Known-answer sink for the supply-ramp bench
* The current is v(shape) uA scaled by v(vdd)/1.8: none until the ramp ends at
* 1 ms, a rise to 44 uA at 1.5 ms, a fall to 40 uA at 4.5 ms, then flat. At
* 4 ms it reads 40.667 uA, 1.667 % high, and at 3 ms 42 uA, 5 % high.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 0 1m 0 1.5m 44 4.5m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
