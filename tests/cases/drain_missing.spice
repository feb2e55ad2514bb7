* drain_missing.spice    A 40 uA sink whose core has no replica drain nets
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 40u
.ends tusmi
