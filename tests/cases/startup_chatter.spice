* startup_chatter.spice    A sink that steps by 0.5 % every 50 us to the end
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Iout  out  vss pwl(0 0 1.01m 0 1.51m 40u 7m 40u)
Ichat out  vss pulse(0 0.2u 1.6m 1u 1u 24u 50u)
.ends tusmi
