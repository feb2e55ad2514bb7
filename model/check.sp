TUSMI behavioural model check, DC and output noise at 27 C
* ------------------------------------------------------------------------------
* check.sp    Behavioural model DC and noise check
* ------------------------------------------------------------------------------
* Run it from the project root with ngspice -b model/check.sp, after make model.

* ------------------------------------------------------------------------------
* Sources and model
* ------------------------------------------------------------------------------
* H1 turns the current in Vout into v(sense) at 1 V/A and adds no noise.
Vdd   vdd   0     1.8
Vrs   rs    0     1.8
Iref  rs    iref  20u
Vout  out   0     dc 1.0 ac 1
H1    sense 0     Vout 1
Vc0   code0 0     1.8
Vc1   code1 0     1.8
Vc2   code2 0     1.8

NDUT  iref out code0 code1 code2 vdd 0 tusmi_model

.model tusmi_model tusmi
+ iu  = 5e-6     iref_nom = 20e-6   go  = 2e-4    vk  = 0.08   mk = 2.0
+ vx  = 1.1      rx       = 20e3    gmu = 60e-6   rf  = 5e6    cg = 40e-12
+ sw  = 1.9e-23  kf       = 2e-19   af  = 1.0
+ svw = 1e-15    svf      = 1e-11   afv = 1.0
+ idd = 11e-6    vsmooth  = 0.02

.temp 27

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* The OSDI file must be loaded before the netlist is parsed, hence pre_osdi.
.control
pre_osdi build/model/tusmi.osdi
set num_threads=1

* model parameters
let iu     = @tusmi_model[iu]
let go     = @tusmi_model[go]
let vk     = @tusmi_model[vk]
let mk     = @tusmi_model[mk]
let gmu    = @tusmi_model[gmu]
let rf     = @tusmi_model[rf]
let cg     = @tusmi_model[cg]
let sw     = @tusmi_model[sw]
let kf     = @tusmi_model[kf]
let af     = @tusmi_model[af]
let svw    = @tusmi_model[svw]
let svf    = @tusmi_model[svf]
let afv    = @tusmi_model[afv]
let idd    = @tusmi_model[idd]
let vx     = @tusmi_model[vx]
let fourkt = 4*1.380649e-23*(27 + 273.15)

* failing defaults
* A let whose right-hand side fails leaves the old vector, and an if on a
* missing vector is false, so every figure starts out failing.
let fails       = 0
let iout_c7_ua  = 1e9
let vref_v      = 1e9
let idd_ua      = 1e9
let knee_0mv    = 1e9
let knee_100mv  = 1e9
let knee_1800mv = 1e9
let scale_10u   = 1e9
let scale_30u   = 1e9
let err7_db     = 1e9
let iout_c0_ua  = 1e9
let err0_db     = 1e9
let array_ratio = 1e9
let gate_ratio  = 1e9

* operating point, code 7
op
let iout_c7_ua = -i(Vout)*1e6
let vref_v     = v(iref)
let idd_ua     = -i(Vdd)*1e6
echo "iout_c7_ua = $&iout_c7_ua"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
if abs(iout_c7_ua/(8*iu*1e6) - 1) > 1e-3
  echo "check: code 7 current is off"
  let fails = fails + 1
end
if abs(vref_v/vx - 1) > 1e-3
  echo "check: reference pin voltage is off"
  let fails = fails + 1
end
if abs(idd_ua/(idd*1e6) - 1) > 1e-3
  echo "check: supply current is off"
  let fails = fails + 1
end

* output knee, code 7
dc Vout 0 1.8 0.05
let iout = -i(Vout)
let knee_0mv         = iout[0]/iout[20]
let knee_100mv       = iout[2]/iout[20]
let knee_1800mv      = iout[36]/iout[20]
let knee_100mv_hand  = tanh((0.1/vk)^mk)^(1/mk)*(1 + go*(0.1 - 1.0))
let knee_1800mv_hand = 1 + go*0.8
echo "knee_0mv = $&knee_0mv"
echo "knee_100mv = $&knee_100mv"
echo "knee_100mv_hand = $&knee_100mv_hand"
echo "knee_1800mv = $&knee_1800mv"
echo "knee_1800mv_hand = $&knee_1800mv_hand"
if knee_0mv > 0.05
  echo "check: current at 0 V is too high"
  let fails = fails + 1
end
if abs(knee_100mv/knee_100mv_hand - 1) > 1e-3
  echo "check: knee at 100 mV is off"
  let fails = fails + 1
end
if abs(knee_1800mv/knee_1800mv_hand - 1) > 1e-4
  echo "check: output conductance is off"
  let fails = fails + 1
end

* reference sweep, code 7
dc Iref 10u 30u 10u
let iout = -i(Vout)
let scale_10u = iout[0]/iout[1]
let scale_30u = iout[2]/iout[1]
echo "scale_10u = $&scale_10u"
echo "scale_30u = $&scale_30u"
if abs(scale_10u/0.5 - 1) > 1e-3
  echo "check: output does not track a 10 uA reference"
  let fails = fails + 1
end
if abs(scale_30u/1.5 - 1) > 1e-3
  echo "check: output does not track a 30 uA reference"
  let fails = fails + 1
end

* output current noise, code 7
noise v(sense) Vout lin 2 1k 100k 1
setplot previous
set plot7 = $curplot
let freq = real(frequency)
let s7 = onoise_spectrum^2
let array7 = onoise_ndut_array^2 + onoise_ndut_array_flicker^2
let gate7 = onoise_ndut_gate_line^2 + onoise_ndut_gate_line_flicker^2 + onoise_ndut_rf^2
let lowpass = 1 + (2*pi*freq*rf*cg)^2
let hand7 = sw + kf/freq^af + (8*gmu)^2*(svw + svf/freq^afv + fourkt*rf)/lowpass
let in7_1k = sqrt(s7[0])*1e12
let in7_100k = sqrt(s7[1])*1e12
let hand7_1k = sqrt(hand7[0])*1e12
let hand7_100k = sqrt(hand7[1])*1e12
let err7_db = vecmax(abs(10*log10(s7/hand7)))
echo "in7_1k_pa = $&in7_1k"
echo "in7_1k_hand_pa = $&hand7_1k"
echo "in7_100k_pa = $&in7_100k"
echo "in7_100k_hand_pa = $&hand7_100k"
echo "noise7_err_db = $&err7_db"
if err7_db > 0.1
  echo "check: code 7 noise misses the hand formula"
  let fails = fails + 1
end

* output current noise, code 0
alter Vc0 dc 0
alter Vc1 dc 0
alter Vc2 dc 0
op
let iout_c0_ua = -i(Vout)*1e6
echo "iout_c0_ua = $&iout_c0_ua"
if abs(iout_c0_ua/(iu*1e6) - 1) > 1e-3
  echo "check: code 0 current is off"
  let fails = fails + 1
end

noise v(sense) Vout lin 2 1k 100k 1
setplot previous
let freq = real(frequency)
let lowpass = 1 + (2*pi*freq*rf*cg)^2
let s0 = onoise_spectrum^2
let array0 = onoise_ndut_array^2 + onoise_ndut_array_flicker^2
let gate0 = onoise_ndut_gate_line^2 + onoise_ndut_gate_line_flicker^2 + onoise_ndut_rf^2
let hand0 = (sw + kf/freq^af)/8 + gmu^2*(svw + svf/freq^afv + fourkt*rf)/lowpass
let in0_1k = sqrt(s0[0])*1e12
let in0_100k = sqrt(s0[1])*1e12
let hand0_1k = sqrt(hand0[0])*1e12
let hand0_100k = sqrt(hand0[1])*1e12
let err0_db = vecmax(abs(10*log10(s0/hand0)))
let array_ratio = vecmax(array0/{$plot7}.array7)
let gate_ratio = vecmax(gate0/{$plot7}.gate7)
echo "in0_1k_pa = $&in0_1k"
echo "in0_1k_hand_pa = $&hand0_1k"
echo "in0_100k_pa = $&in0_100k"
echo "in0_100k_hand_pa = $&hand0_100k"
echo "noise0_err_db = $&err0_db"
echo "array_ratio = $&array_ratio"
echo "gate_ratio = $&gate_ratio"
if err0_db > 0.1
  echo "check: code 0 noise misses the hand formula"
  let fails = fails + 1
end
if abs(array_ratio*8 - 1) > 1e-3
  echo "check: array noise does not scale by 1/8"
  let fails = fails + 1
end
if abs(gate_ratio*64 - 1) > 1e-3
  echo "check: gate-line noise does not scale by 1/64"
  let fails = fails + 1
end

echo "checks_failed = $&fails"
if fails > 0
  quit 1
end
quit 0
.endc
.end
