* drain_low.spice    Known-answer sink for the drain bench, replicas low
* 40 uA into out. The replica drains stand at 0.387 to 0.393 V (mean
* 0.390 V) and the array drains at 0.398 to 0.405 V (mean 0.4015 V), so
* V_Z - V_DA is -11.5 mV.
.subckt drain_core vss
Vz1   xref_z1 vss 0.387
Vz2   xref_z2 vss 0.389
Vz3   xref_z3 vss 0.391
Vz4   xref_z4 vss 0.393
Va0   xarr_a0 vss 0.398
Va1   xarr_a1 vss 0.399
Va2   xarr_a2 vss 0.400
Va3   xarr_a3 vss 0.401
Va4   xarr_a4 vss 0.402
Va5   xarr_a5 vss 0.403
Va6   xarr_a6 vss 0.404
Va7   xarr_a7 vss 0.405
.ends drain_core
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 40u
XCORE vss drain_core
.ends tusmi
