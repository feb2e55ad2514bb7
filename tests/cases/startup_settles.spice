* startup_settles.spice    Known-answer sink for the start-up bench
* No current until the reference arrives at 1.01 ms, a rise to 44 uA at
* 1.51 ms, a fall to 40 uA at 4.51 ms, then flat: 40.667 uA, or 1.667 % high,
* at 4.01 ms, and last above 40.4 uA at 4.21 ms, 3.20 ms after the reference.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1.01m 0 1.51m 44u 4.51m 40u 7m 40u)
.ends tusmi
