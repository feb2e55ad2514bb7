TUSMI behavioural model check, DC, output noise, code step and range at 27 C
* ------------------------------------------------------------------------------
* check.sp    Behavioural model DC, noise, code-step and range check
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
Vc0   code0 0     dc 1.8 pwl(0 1.8 10u 1.8 10.001u 0)
Vc1   code1 0     dc 1.8 pwl(0 1.8 10u 1.8 10.001u 0)
Vc2   code2 0     dc 1.8 pwl(0 1.8 10u 1.8 10.001u 0)
Vrg   range 0     dc 0

NDUT  iref out code0 code1 code2 range vdd 0 tusmi_model

.model tusmi_model tusmi
+ iu  = 5e-6     iref_nom = 20e-6   go  = 2e-4    vk  = 0.08   mk = 2.0
+ vx  = 1.1      rx       = 20e3    gmu = 60e-6   rf  = 5e6    cg = 40e-12
+ cu  = 0.4e-12  qu       = 100e-15
+ sw  = 1.9e-23  kf       = 2e-19   af  = 1.0
+ sws = 0.4e-23  kfs      = 1e-19   afs = 0.8
+ svw = 1e-15    svf      = 1e-11   afv = 1.0
+ idd = 11e-6    vsmooth  = 0.02
+ iu_low  = 2.5e-6   gmu_low  = 25e-6
+ sw_low  = 0.95e-23 kf_low   = 1.2e-19  af_low  = 0.9
+ sws_low = 0.1e-23  kfs_low  = 0.3e-19  afs_low = 0.7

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
let sws    = @tusmi_model[sws]
let kfs    = @tusmi_model[kfs]
let afs    = @tusmi_model[afs]
let cu     = @tusmi_model[cu]
let svw    = @tusmi_model[svw]
let svf    = @tusmi_model[svf]
let afv    = @tusmi_model[afv]
let qu     = @tusmi_model[qu]
let idd    = @tusmi_model[idd]
let vx     = @tusmi_model[vx]
let iu_low  = @tusmi_model[iu_low]
let gmu_low = @tusmi_model[gmu_low]
let sw_low  = @tusmi_model[sw_low]
let kf_low  = @tusmi_model[kf_low]
let af_low  = @tusmi_model[af_low]
let sws_low = @tusmi_model[sws_low]
let kfs_low = @tusmi_model[kfs_low]
let afs_low = @tusmi_model[afs_low]
let fourkt = 4*1.380649e-23*(27 + 273.15)

* failing defaults
* A let whose right-hand side fails leaves the old vector, and an if on a
* missing vector is false, so every figure starts out failing.
let fails        = 0
let iout_c7_ua   = 1e9
let vref_v       = 1e9
let idd_ua       = 1e9
let knee_0mv     = 1e9
let knee_100mv   = 1e9
let knee_1800mv  = 1e9
let scale_10u    = 1e9
let scale_30u    = 1e9
let err7_db      = 1e9
let knee_ratio   = 1e9
let step_ratio   = 1e9
let iout_c0_ua   = 1e9
let err0_db      = 1e9
let array_ratio  = 1e9
let shared_ratio = 1e9
let gate_error   = 1e9
let iout_low_ua  = 1e9
let low_ratio    = 1e9
let scale_low    = 1e9
let err_low_db   = 1e9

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
let shared7 = onoise_ndut_array_shared^2 + onoise_ndut_array_shared_flicker^2
let gate7 = onoise_ndut_gate_line^2 + onoise_ndut_gate_line_flicker^2 + onoise_ndut_rf^2
let lowpass7 = 1 + (2*pi*freq*rf*cg)^2
let hand7 = sw + kf/freq^af + sws + kfs/freq^afs
let hand7 = hand7 + (8*gmu)^2*(svw + svf/freq^afv + fourkt*rf)/lowpass7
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

* array noise near the knee, code 7
alter Vout dc 0.1
noise v(sense) Vout lin 2 1k 100k 1
setplot previous
let array_knee = onoise_ndut_array^2 + onoise_ndut_array_flicker^2
let array_knee = array_knee + onoise_ndut_array_shared^2 + onoise_ndut_array_shared_flicker^2
let knee_hand = tanh((0.1/vk)^mk)^(2/mk)
let knee_ratio = vecmax(array_knee/({$plot7}.array7 + {$plot7}.shared7))/knee_hand
echo "knee_noise_ratio = $&knee_ratio"
if abs(knee_ratio - 1) > 1e-3
  echo "check: array noise does not follow the knee"
  let fails = fails + 1
end
alter Vout dc 1.0

* code step from 7 to 0, charge off the gate line
* The edge at 10 us takes 7 qu off G, whose capacitance is then cg + 7 cu.
tran 0.1u 30u
let iout = -i(Vout)
let cg0 = cg + 7*cu
let step_hand = -gmu*7*qu/cg0*exp(-10u/(rf*cg0))
meas tran i_after find iout at=20u
let step_ratio = (i_after - iu)/step_hand
echo "step_ratio = $&step_ratio"
if abs(step_ratio - 1) > 1e-2
  echo "check: code-step charge is off"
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
let lowpass0 = 1 + (2*pi*freq*rf*(cg + 7*cu))^2
let s0 = onoise_spectrum^2
let array0 = onoise_ndut_array^2 + onoise_ndut_array_flicker^2
let shared0 = onoise_ndut_array_shared^2 + onoise_ndut_array_shared_flicker^2
let gate0 = onoise_ndut_gate_line^2 + onoise_ndut_gate_line_flicker^2 + onoise_ndut_rf^2
let hand0 = (sw + kf/freq^af)/8 + (sws + kfs/freq^afs)/64
let hand0 = hand0 + gmu^2*(svw + svf/freq^afv + fourkt*rf)/lowpass0
let in0_1k = sqrt(s0[0])*1e12
let in0_100k = sqrt(s0[1])*1e12
let hand0_1k = sqrt(hand0[0])*1e12
let hand0_100k = sqrt(hand0[1])*1e12
let err0_db = vecmax(abs(10*log10(s0/hand0)))
let array_ratio = vecmax(array0/{$plot7}.array7)
let shared_ratio = vecmax(shared0/{$plot7}.shared7)
let gate_error = vecmax(abs(64*gate0/{$plot7}.gate7*lowpass0/{$plot7}.lowpass7 - 1))
echo "in0_1k_pa = $&in0_1k"
echo "in0_1k_hand_pa = $&hand0_1k"
echo "in0_100k_pa = $&in0_100k"
echo "in0_100k_hand_pa = $&hand0_100k"
echo "noise0_err_db = $&err0_db"
echo "array_ratio = $&array_ratio"
echo "shared_ratio = $&shared_ratio"
echo "gate_error = $&gate_error"
if err0_db > 0.1
  echo "check: code 0 noise misses the hand formula"
  let fails = fails + 1
end
if abs(array_ratio*8 - 1) > 1e-3
  echo "check: array noise does not scale by 1/8"
  let fails = fails + 1
end
if abs(shared_ratio*64 - 1) > 1e-3
  echo "check: shared array noise does not scale by 1/64"
  let fails = fails + 1
end
if gate_error > 1e-3
  echo "check: gate-line noise does not scale by 1/64 through the code-0 filter"
  let fails = fails + 1
end

* code 7, range high
* The low range's own iu_low and gmu_low hold another ratio than iu and gmu,
* so a reference sweep shows which pair scales the gate-line deviation.
alter Vc0 dc 1.8
alter Vc1 dc 1.8
alter Vc2 dc 1.8
alter Vrg dc 1.8
op
let iout_low_ua = -i(Vout)*1e6
let low_ratio   = iout_low_ua/iout_c7_ua
echo "iout_low_ua = $&iout_low_ua"
echo "low_ratio = $&low_ratio"
if abs(iout_low_ua/(8*iu_low*1e6) - 1) > 1e-3
  echo "check: code 7 current with range high is off"
  let fails = fails + 1
end

dc Iref 10u 30u 10u
let iout = -i(Vout)
let scale_low = iout[0]/iout[1]
echo "scale_low_10u = $&scale_low"
if abs(scale_low/0.5 - 1) > 1e-3
  echo "check: range high does not track a 10 uA reference"
  let fails = fails + 1
end

noise v(sense) Vout lin 2 1k 100k 1
setplot previous
let freq = real(frequency)
let slow = onoise_spectrum^2
let lowpass7 = 1 + (2*pi*freq*rf*cg)^2
let handlow = sw_low + kf_low/freq^af_low + sws_low + kfs_low/freq^afs_low
let handlow = handlow + (8*gmu_low)^2*(svw + svf/freq^afv + fourkt*rf)/lowpass7
let inlow_1k = sqrt(slow[0])*1e12
let inlow_100k = sqrt(slow[1])*1e12
let handlow_1k = sqrt(handlow[0])*1e12
let handlow_100k = sqrt(handlow[1])*1e12
let err_low_db = vecmax(abs(10*log10(slow/handlow)))
echo "inlow_1k_pa = $&inlow_1k"
echo "inlow_1k_hand_pa = $&handlow_1k"
echo "inlow_100k_pa = $&inlow_100k"
echo "inlow_100k_hand_pa = $&handlow_100k"
echo "noiselow_err_db = $&err_low_db"
if err_low_db > 0.1
  echo "check: code 7 noise with range high misses the hand formula"
  let fails = fails + 1
end

echo "checks_failed = $&fails"
if fails > 0
  quit 1
end
quit 0
.endc
.end
