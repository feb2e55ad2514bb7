* startup_dip_dead.spice    A sink of 20 uA that the dip moves, which the bench must void
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Bout   out   vss I = 20u*v(vdd)/1.8
.ends tusmi
