* x_raised.spice    A 40 uA sink whose X rises 0.25 V above vdd, under the bench's mark
* x_lifted.spice with X at 2.05 V from 2 ms to 2.1 ms.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Vbump bump vss pwl(0 0 2m 0 2.001m 1.55 2.1m 1.55 2.101m 0 3m 0 3.001m -0.6 3.1m -0.6 3.101m 0 8m 0)
Bx    iref vss V = 0.5*v(vdd)/1.8 + v(bump)
Bout  out  vss I = 40u*v(vdd)/1.8
.ends tusmi
