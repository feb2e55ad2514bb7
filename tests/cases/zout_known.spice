* zout_known.spice    Known-answer sink for the zout bench
* 40 uA and 10 MOhm from out, with 1 pF always and 1 pF more while code0 is
* high, so 2 pF at code 7 and 1 pF at code 0. At code 7, |Z| is 9.9992 MOhm at
* 100 Hz, 6.2268 MOhm at 10 kHz, 0.79327 MOhm at 100 kHz, 79.575 kOhm at 1 MHz
* and 7.9577 kOhm at 10 MHz.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 40u
Rout  out  vss 10Meg
Cout  out  vss 1p

* Bsw follows out while code0 is low, so that Csw then carries no current
Csw   out  sw  1p
Bsw   sw   vss V = v(out)*(v(code0) > 0.9 ? 0 : 1)
.ends tusmi
