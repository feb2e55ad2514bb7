* codestep_stuck.spice    A sink stuck at 40 uA, whose edges get no settling time
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref  iref  vss 40k
Iout   out   vss 40u
.ends tusmi
