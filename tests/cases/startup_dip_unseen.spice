* startup_dip_unseen.spice    A recovery that the dip never reached, to be voided
* The current of startup_dip_settles.spice without its supply scaling.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 40 1.012m 40 1.1m 46 4m 41 4.024m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)
.ends tusmi
