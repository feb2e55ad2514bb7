* startup_dip_low.spice    Known-answer sink of 20 uA for the supply-dip bench
* startup_dip_settles.spice at half the current: 13.333 uA, 33.3 % low, while
* the supply sits at 1.2 V, then 23 uA at 1.1 ms, 20.5 uA at 4 ms and 20 uA at
* 4.024 ms, so 20.25 uA, 1.25 % high, at 4.012 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 20 1.012m 20 1.1m 23 4m 20.5 4.024m 20 7m 20)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
