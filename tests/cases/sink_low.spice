* sink_low.spice    A sink of 20 uA at code 7, the low range's full scale
* 100 kOhm and 10 uA x V(vdd) / 1.8 V from out, so 20 uA at 1.0 V and 1.8 V,
* with 0.40714 pA/rtHz of thermal noise at 27 C. The supply draws 10 uA
* through 180 kOhm. With iref held low and out at 1.6 V it sinks 26 uA, and
* unpowered 16 uA at 1.6 V and 3 uA at 0.3 V.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Rout  out  vss 100k
Bout  out  vss I = 10u*v(vdd)/1.8
Rdd   vdd  vss 180k
.ends tusmi
