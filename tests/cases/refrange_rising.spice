* refrange_rising.spice    Known-answer sink for the refrange bench, room rising with the reference
* iref stands at 1.5 V less 20 kOhm times its current, and out sinks twice
* that current less 0.1 uA. With the 20 MOhm shunt the pin takes 10.02503 uA
* for a 10 uA source and 30.04505 uA for 30 uA, so the room is 0.50050 V and
* 0.90090 V, the full scale 19.9501 uA and 59.9901 uA, and the ratio 1.99002
* and 1.99667.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Vsen  iref a   0
Hsen  a    b   Vsen -20k
Vb    b    vss 1.5
Fout  out  vss Vsen 2
Ioff  vss  out 0.1u
.ends tusmi
