* startup_zero.spice    A sink that carries nothing, which the bench must void without a divide by zero
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss 0
.ends tusmi
