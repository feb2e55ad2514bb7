* startup_dead.spice    A sink that settles at 20 uA, which the bench must void
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1.01m 0 1.51m 20u 7m 20u)
.ends tusmi
