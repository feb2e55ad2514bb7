* powerup_low.spice    Known-answer sink of 20 uA for the power-up bench
* No current until 1 ms, a rise to 22 uA at 1.5 ms and a fall to 20 uA at
* 2.5 ms, then flat: last above 20.2 uA, 1 % high, at 2.4 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1m 0 1.5m 22u 2.5m 20u 8m 20u)
.ends tusmi
