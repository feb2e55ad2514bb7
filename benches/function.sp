TUSMI function, draft
.include cells/tusmi.spice
Vdd   vdd   0 {vdd}
Vrs   rs    0 {vdd}
Iref  rs    iref 20u
Rsh   rs    iref 20Meg
Vout  out   0 1.0
Rc0   0 code0 1k
Rc1   0 code1 1k
Rc2   0 code2 1k
XDUT  iref out code0 code1 code2 vdd 0 tusmi
.control
op
let iout = -i(Vout)
echo "i_w00 = $&iout"
.endc
.end
