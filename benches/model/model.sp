TUSMI behavioural model, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* model.sp    Behavioural model bench
* ------------------------------------------------------------------------------
* The model's parameters come in as model_params.spice, written beside this
* deck by the model bench from the transistor block benches.
.include model_params.spice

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

NDUT  iref out code0 code1 code2 range vdd 0 tusmi_model

* ------------------------------------------------------------------------------
* Operating point, output sweep, output noise at codes 7 and 0
* ------------------------------------------------------------------------------
.control
op
let iout = -i(Vout)
echo "op_iout = $&iout"

dc Vout 0 1.8 0.005
wrdata model_iv.txt -i(Vout)

noise v(sense) Vout dec 10 10 10meg 1
setplot previous
wrdata model_noise.txt onoise_spectrum

* code 0
alter Vc0 dc 0
alter Vc1 dc 0
alter Vc2 dc 0
noise v(sense) Vout dec 10 10 10meg 1
setplot previous
wrdata model_noise0.txt onoise_spectrum
.endc
.end
