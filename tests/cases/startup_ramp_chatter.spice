* startup_ramp_chatter.spice    A sink that steps by 0.5 % every 50 us to the end
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Vshape shape vss pwl(0 0 1m 0 1.5m 40 7m 40)
Bout   out   vss I = 1e-6*v(shape)*v(vdd)/1.8
Ichat  out   vss pulse(0 0.2u 1.6m 1u 1u 24u 50u)
.ends tusmi
