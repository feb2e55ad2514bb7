* startup_low.spice    Known-answer sink of 20 uA for the start-up bench
* startup_settles.spice at half the current: 22 uA at 1.51 ms and 20 uA at
* 4.51 ms, so 1.667 % high at 4.01 ms and last above 20.2 uA at 4.21 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1.01m 0 1.51m 22u 4.51m 20u 7m 20u)
.ends tusmi
