* psrr_mirror.spice    Known-answer sink for the psrr bench's shunt case
* out carries twice the current into iref, which sees 45 kOhm to vss, so
* 40.09 uA at 1.8 V. With the 20 MOhm shunt on vdd, 1 V of ripple drives
* 49.888 nA into iref and 99.776 nA/V into out at every frequency. With the
* shunt on the quiet supply nothing reaches out.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Vsense iref x   0
Rx     x    vss 45k
Fout   out  vss Vsense 2
Rdd    vdd  vss 180k
.ends tusmi
