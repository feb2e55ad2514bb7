* codes_half.spice    Known-answer sink for the codes bench with range high
* With range high codes 0 to 7 sink half of codes_high.spice's currents, 2.500
* to 20.100 uA, so the worst errors in LSB and in % are the same as there.
* With range low it sinks the full currents.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Bout  out  vss I = (v(range) > 0.9 ? 0.5u : 1u)*(v(code2) > 0.9 ? (v(code1) > 0.9 ? (v(code0) > 0.9 ? 40.20 : 35.05) : (v(code0) > 0.9 ? 29.95 : 25.30))
+                                      : (v(code1) > 0.9 ? (v(code0) > 0.9 ? 20.00 : 14.90) : (v(code0) > 0.9 ? 9.95 : 5.00)))
.ends tusmi
