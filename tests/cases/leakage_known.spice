* leakage_known.spice    Known-answer sink for the leakage bench
* 40 uA while iref is above 0.5 V; with iref held low, (2 + V(code2)) nA,
* so 3.8 nA at code 7 and 2 nA at code 0 at 1.8 V; unpowered, 1 mS from out,
* so 1.6 mA at 1.6 V and 300000 nA at 0.3 V.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Bout  out  vss I = v(vdd) > 1 ? (v(iref) > 0.5 ? 40u : 1n*(2 + v(code2))) : 1m*v(out)
.ends tusmi
