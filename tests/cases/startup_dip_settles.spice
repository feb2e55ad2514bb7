* startup_dip_settles.spice    Known-answer sink for the supply-dip bench
* The current is v(shape) uA scaled by v(vdd)/1.8, so 26.667 uA, 33.3 % low,
* while the supply sits at 1.2 V. After the supply is back at 1.012 ms it rises
* to 46 uA at 1.1 ms, falls to 41 uA at 4 ms and to 40 uA at 4.024 ms, then
* stays. At 4.012 ms it reads 40.5 uA, 1.25 % high, and at 4 ms 2.5 % high.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 40 1.012m 40 1.1m 46 4m 41 4.024m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
