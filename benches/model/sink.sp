TUSMI model parameters, whole sink at code 7
* ------------------------------------------------------------------------------
* sink.sp    Whole-sink block bench for the model
* ------------------------------------------------------------------------------
* The model bench brings in the kit, the blocks and the top cell.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     dc 1.0 ac 1
H1    sense 0     Vout 1
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Operating point, output and reference sweeps, output noise at codes 7 and 0
* ------------------------------------------------------------------------------
.control
op
let iout = -i(Vout)
let idd = -i(Vdd)
let iin = -i(Vrs)
let vx = v(iref)
let vy = v(xdut.y)
echo "op_iout = $&iout"
echo "op_idd = $&idd"
echo "op_iref = $&iin"
echo "op_vx = $&vx"
echo "op_vy = $&vy"

dc Vout 0 1.8 0.005
wrdata sink_iv.txt -i(Vout)

dc Iref 19u 21u 0.5u
wrdata sink_iref.txt v(iref)

noise v(sense) Vout dec 10 10 10meg 1
setplot previous
wrdata sink_noise.txt onoise_spectrum

* code 0
alter Vc0 dc 0
alter Vc1 dc 0
alter Vc2 dc 0
noise v(sense) Vout dec 10 10 10meg 1
setplot previous
wrdata sink_noise0.txt onoise_spectrum
.endc
.end
