* startup_dip_chatter.spice    A sink that the dip moves and that steps by 0.5 %
* every 50 us from 1.6 ms to the end
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Bout   out   vss I = 40u*v(vdd)/1.8
Ichat  out   vss pulse(0 0.2u 1.6m 1u 1u 24u 50u)
.ends tusmi
