* codestep_known.spice    Known-answer sink for the code-step bench
* 5 uA x (code + 1) / (1 + range) from the pins, plus v(extra) uA: 4 uA when the
* code rises at 10 us, falling to none at 510 us; -2 uA when the range rises at
* 3.01 ms, back to none at 3.31 ms; 3 uA when it falls at 6.01 ms, back to none
* at 6.41 ms; and -1 uA when the code falls at 9.01 ms, back to none at
* 9.21 ms. The excess leaves the 1 % band last 450 us, 270 us, 346.7 us and
* 190 us after the edges, and carries 1000 pC, -300 pC, 600 pC and -100 pC.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vextra extra vss pwl(0 0 10u 0 10.001u 4 510u 0 3.01m 0 3.010001m -2 3.31m 0 6.01m 0 6.010001m 3 6.41m 0
+                    9.01m 0 9.010001m -1 9.21m 0 12.01m 0)
Bout   out   vss I = 5u*(1 + (v(code0) + 2*v(code1) + 4*v(code2))/1.8)/(1 + v(range)/1.8) + 1e-6*v(extra)
.ends tusmi
