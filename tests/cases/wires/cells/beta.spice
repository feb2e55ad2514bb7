.subckt beta m o vss
.ends beta
