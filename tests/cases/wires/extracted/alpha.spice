* alpha: 3 fF between p and q, which the top joins, counts for neither
.subckt alpha p q m vdd vss
Cw0 p q 3e-15
Cw1 p vss 4e-15
Cw2 q vss 5e-15
Cw3 m vss 10e-15
Cw4 m inner 1e-15
.ends
