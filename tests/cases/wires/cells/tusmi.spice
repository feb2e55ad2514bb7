* known-answer top level for wire_loads.py
.subckt tusmi in out vdd vss
XA in in mid vdd vss alpha
XB mid out vss beta
.ends tusmi
