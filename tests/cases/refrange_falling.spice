* refrange_falling.spice    Known-answer sink for the refrange bench, room falling with the reference
* iref is 40 kOhm to vss, and out sinks twice the current into iref plus
* 0.1 uA. With the 20 MOhm shunt the pin takes 10.06986 uA for a 10 uA
* source and 30.02994 uA for 30 uA, so the room is 1.39721 V and 0.59880 V,
* the full scale 20.2397 uA and 60.1599 uA, and the ratio 2.00993 and 2.00333.
.subckt tusmi iref out code0 code1 code2 range vdd vss
Vsen  iref a   0
Ra    a    vss 40k
Fout  out  vss Vsen 2
Ioff  out  vss 0.1u
.ends tusmi
