TUSMI full-scale current, code 7, out at 1.0 V
.include cells/tusmi.spice

Vdd   vdd   0 {vdd}
Vrs   rs    0 {vdd}
Iref  rs    iref 20u
Rsh   rs    iref 20Meg
Vout  out   0 1.0
Vc0   c0 0 {vdd}
Rc0   c0 code0 1k
Vc1   c1 0 {vdd}
Rc1   c1 code1 1k
Vc2   c2 0 {vdd}
Rc2   c2 code2 1k
XDUT  iref out code0 code1 code2 vdd 0 tusmi

.control
op
let iout = -i(Vout)
let err = (iout/40u - 1)*100
echo "err_pct = $&err"
.endc
.end
