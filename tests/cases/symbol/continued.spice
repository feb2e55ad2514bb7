* continued.spice    Ports across a continuation line, and a parameter
.subckt tusmi iref out code0 code1 code2
+ range vdd vss params: trim=0
XCORE iref out vdd vss core
.ends tusmi
