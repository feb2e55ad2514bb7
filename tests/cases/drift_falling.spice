* drift_falling.spice    Known-answer sink for the drift bench, current falling with temperature
* 1/(25 kOhm x (1 + 500 ppm/K x (T - 27 C))) from out, so 41.386 uA at -40 C
* and 38.132 uA at 125 C, 496.69 ppm/K. The iref pin's 50 kOhm rises by
* 2000 ppm/K, which moves the shunt's current, so the ratio reads 491.70 ppm/K.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k tc1=2m
Rout  out  vss 25k tc1=500u
.ends tusmi
