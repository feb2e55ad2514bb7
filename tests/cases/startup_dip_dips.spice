* startup_dip_dips.spice    Known-answer sink for the supply-dip bench, from below
* The mirror image of startup_dip_settles.spice about 40 uA after the dip: 34 uA
* at 1.1 ms, 39 uA at 4 ms and 40 uA at 4.024 ms, so 39.5 uA, 1.25 % low, at
* 4.012 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 40 1.012m 40 1.1m 34 4m 39 4.024m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
