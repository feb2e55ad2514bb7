* codes_high.spice    Known-answer sink for the codes bench, worst errors high
* Codes 0 to 7 sink 5.00, 9.95, 14.90, 20.00, 25.30, 29.95, 35.05 and
* 40.20 uA. Against 5 uA x (code + 1) the worst is +0.06 LSB (0.75 %), at
* code 4. Against the end points the worst is -0.03835 LSB (-0.48214 %), at
* code 5, and the worst step is -0.07528 LSB, from code 4 to 5.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Bout  out  vss I = 1u*(v(code2) > 0.9 ? (v(code1) > 0.9 ? (v(code0) > 0.9 ? 40.20 : 35.05) : (v(code0) > 0.9 ? 29.95 : 25.30))
+                                      : (v(code1) > 0.9 ? (v(code0) > 0.9 ? 20.00 : 14.90) : (v(code0) > 0.9 ? 9.95 : 5.00)))
.ends tusmi
