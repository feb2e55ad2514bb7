* noise_known.spice    Known-answer sink for the noisesweep bench
* 25 kOhm from out, so 40 uA at 1.0 V and 0.81428 pA/rtHz of thermal noise at
* 27 C: 0.25748 nA rms from 10 Hz to 100 kHz and 2.5750 nA rms to 10 MHz.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Rout  out  vss 25k
.ends tusmi
