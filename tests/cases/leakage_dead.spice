* leakage_dead.spice    A sink of 20 uA, which the leakage bench must void
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss 20u
.ends tusmi
