.subckt alpha p q m vdd vss
.ends alpha
