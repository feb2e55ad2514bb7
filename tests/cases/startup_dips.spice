* startup_dips.spice    Known-answer sink for the start-up bench, from below
* The mirror image of startup_settles.spice about 40 uA: a dip to 36 uA at
* 1.51 ms and a rise to 40 uA at 4.51 ms, 1.667 % low at 4.01 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1.01m 0 1.51m 36u 4.51m 40u 7m 40u)
.ends tusmi
