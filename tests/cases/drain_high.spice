* drain_high.spice    Known-answer sink for the drain bench, replicas high
* 40 uA into out. The replica drains stand at 0.400 to 0.406 V (mean
* 0.403 V) and the array drains at 0.390 to 0.397 V (mean 0.3935 V), so
* V_Z - V_DA is +9.5 mV.
.subckt drain_core vss
Vz1   xref_z1 vss 0.400
Vz2   xref_z2 vss 0.402
Vz3   xref_z3 vss 0.404
Vz4   xref_z4 vss 0.406
Va0   xarr_a0 vss 0.390
Va1   xarr_a1 vss 0.391
Va2   xarr_a2 vss 0.392
Va3   xarr_a3 vss 0.393
Va4   xarr_a4 vss 0.394
Va5   xarr_a5 vss 0.395
Va6   xarr_a6 vss 0.396
Va7   xarr_a7 vss 0.397
.ends drain_core
.subckt tusmi iref out code0 code1 code2 range vdd vss
Riref iref vss 50k
Iout  out  vss 40u
XCORE vss drain_core
.ends tusmi
