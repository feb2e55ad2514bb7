* macro: mid carries 30 fF to vss and 2 fF to in; in carries 12 fF to vss
.subckt tusmi in out vdd vss
Cw0 mid vss 30e-15
Cw1 mid in 2e-15
Cw2 in vss 12e-15
Cw3 out vss 1e-15
.ends
