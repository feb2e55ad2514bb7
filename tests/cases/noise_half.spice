* noise_half.spice    Known-answer sink for the noisesweep bench with range high
* 50 kOhm from out, so 20 uA at 1.0 V and 0.57578 pA/rtHz of thermal noise at
* 27 C: 0.18207 nA rms from 10 Hz to 100 kHz.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Rout  out  vss 50k
.ends tusmi
