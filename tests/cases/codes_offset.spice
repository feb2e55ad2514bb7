* codes_offset.spice    A sink of 5 uA x (code + 1) / (1 + range) plus 50 nA
* Code 7 sinks 40.05 uA with range low and 20.05 uA with range high. The worst
* code error is at code 0, 1 % with range low and 2 % with range high.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 40k
Bout  out  vss I = 5u*(1 + (v(code0) + 2*v(code1) + 4*v(code2))/1.8)/(1 + v(range)/1.8) + 50n
.ends tusmi
