* x_lifted.spice    A 40 uA sink whose X rises 0.4 V above vdd, which the bench must void
* X follows the supply at 0.5 V / 1.8 V, but reads 2.2 V from 2 ms to 2.1 ms
* and -0.1 V from 3 ms to 3.1 ms, when every start-up bench has vdd at 1.8 V.
* The current follows the supply, so the dip bench sees its dip.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Vbump bump vss pwl(0 0 2m 0 2.001m 1.7 2.1m 1.7 2.101m 0 3m 0 3.001m -0.6 3.1m -0.6 3.101m 0 8m 0)
Bx    iref vss V = 0.5*v(vdd)/1.8 + v(bump)
Bout  out  vss I = 40u*v(vdd)/1.8
.ends tusmi
