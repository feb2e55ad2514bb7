.subckt beta m o vss
Cw0 m vss 6e-15
Cw1 o vss 2e-15
.ends
