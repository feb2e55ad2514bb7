* psrr_known.spice    Known-answer sink for the psrr bench
* 40 uA into out and 10 uA from vdd at 1.8 V. The ripple on vdd reaches out
* through a high-pass at 10.000 kHz (1 nF and 15.9155 kOhm) and 1 uS, so
* 10.0, 707.1, 995.0 and 1000.0 nA/V at 100 Hz, 10 kHz, 100 kHz and 1 MHz.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 40u
Rdd   vdd  vss 180k
Chp   vdd  hp  1n
Rhp   hp   vss 15.9155k
Gdd   out  vss hp vss 1u
.ends tusmi
