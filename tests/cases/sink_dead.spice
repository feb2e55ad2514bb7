* sink_dead.spice    A sink of 20 uA at code 7, which every characterization bench must void
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 20u
.ends tusmi
