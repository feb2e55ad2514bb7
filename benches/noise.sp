TUSMI output current noise, code 7, out at 1.0 V
.include cells/tusmi.spice

Vdd   vdd   0 {vdd}
Vrs   rs    0 {vdd}
Iref  rs    iref 20u
Rsh   rs    iref 20Meg
Vout  out   0 dc 1.0 ac 1
H1    sense 0 Vout 1
Vc0   c0 0 {vdd}
Rc0   c0 code0 1k
Vc1   c1 0 {vdd}
Rc1   c1 code1 1k
Vc2   c2 0 {vdd}
Rc2   c2 code2 1k
XDUT  iref out code0 code1 code2 vdd 0 tusmi

.control
noise v(sense) Vout dec 10 1k 100k 1
setplot noise1
display
.endc
.end
