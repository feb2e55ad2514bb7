* startup_ramp_dead.spice    A sink that settles at 20 uA, which the bench must void
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 0 1m 0 1.5m 20 7m 20)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
.ends tusmi
