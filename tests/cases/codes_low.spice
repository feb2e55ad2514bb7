* codes_low.spice    Known-answer sink for the codes bench, worst errors low
* Codes 0 to 7 sink 5.00, 10.05, 15.10, 20.00, 24.70, 30.05, 34.95 and
* 39.80 uA. Against 5 uA x (code + 1) the worst is -0.06 LSB (-0.75 %), at
* code 4. Against the end points the worst is +0.03879 LSB (0.48214 %), at
* code 5, and the worst step is +0.07615 LSB, from code 4 to 5.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Bout  out  vss I = 1u*(v(code2) > 0.9 ? (v(code1) > 0.9 ? (v(code0) > 0.9 ? 39.80 : 34.95) : (v(code0) > 0.9 ? 30.05 : 24.70))
+                                      : (v(code1) > 0.9 ? (v(code0) > 0.9 ? 20.00 : 15.10) : (v(code0) > 0.9 ? 10.05 : 5.00)))
.ends tusmi
