TUSMI noise shares by block, schematic only
* ------------------------------------------------------------------------------
* shares.sp    Output noise shares by block
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* H1 turns the current in Vout into v(sense) at 1 V/A and adds no noise.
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
* Shares at 1 kHz and 100 kHz
* ------------------------------------------------------------------------------
* Per-device noise vectors carry the schematic's device names, which the
* extracted core renumbers, so run this bench with signoff sim --schematic.
* Each group sums noise powers at both points at once, 1 kHz at index 0 and
* 100 kHz at index 1.
.control
noise v(sense) Vout lin 2 1k 100k 1
setplot noise1
let in_1k = onoise_spectrum[0]*1e12
let in_100k = onoise_spectrum[1]*1e12
echo "in_1k = $&in_1k"
echo "in_100k = $&in_100k"

* array units
let s_unit = 0*onoise_spectrum
let s_unit_resistor = 0*onoise_spectrum
foreach unit 0 1 2 3 4 5 6 7
  foreach finger 1 2
    let part = onoise.m.xdut.xcore.xarr.xu{$unit}{$finger}.msky130_fd_pr__nfet_01v8
    let s_unit = s_unit + part^2
    let part = onoise_r.xdut.xcore.xarr.xrs{$unit}{$finger}.x0.rbody
    let s_unit_resistor = s_unit_resistor + part^2
    let part = onoise_r.xdut.xcore.xarr.xrs{$unit}{$finger}.x0.rhead
    let s_unit_resistor = s_unit_resistor + part^2
  end
end

* cascodes, transmission gates and bit drivers
let s_switch = 0*onoise_spectrum
foreach unit 0 1 2 3 4 5 6 7
  let part = onoise.m.xdut.xcore.xarr.xk{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let s_switch = s_switch + part^2
  let part = onoise.m.xdut.xcore.xarr.xt{$unit}n.msky130_fd_pr__nfet_01v8
  let s_switch = s_switch + part^2
  let part = onoise.m.xdut.xcore.xarr.xt{$unit}p.msky130_fd_pr__pfet_01v8
  let s_switch = s_switch + part^2
end
foreach bit 0 1 2
  foreach stage d e
    let part = onoise.m.xdut.xcore.xarr.x{$stage}{$bit}n.msky130_fd_pr__nfet_01v8
    let s_switch = s_switch + part^2
    let part = onoise.m.xdut.xcore.xarr.x{$stage}{$bit}p.msky130_fd_pr__pfet_01v8
    let s_switch = s_switch + part^2
  end
end

* reference leg: M4, replica cascodes, M1
let s_refleg = 0*onoise_spectrum
let part = onoise.m.xdut.xcore.xref.xm4.msky130_fd_pr__nfet_03v3_nvt
let s_refleg = s_refleg + part^2
foreach cascode 1 2 3 4
  let part = onoise.m.xdut.xcore.xref.xc{$cascode}.msky130_fd_pr__nfet_01v8_lvt
  let s_refleg = s_refleg + part^2
end
foreach letter a b c d
  foreach finger 1 2
    let part = onoise.m.xdut.xcore.xref.xm1{$letter}{$finger}.msky130_fd_pr__nfet_01v8
    let s_refleg = s_refleg + part^2
  end
end

* master: M3, M2
let s_master = 0*onoise_spectrum
let part = onoise.m.xdut.xcore.xmas.xm3.msky130_fd_pr__nfet_03v3_nvt
let s_master = s_master + part^2
foreach finger 1 2
  let part = onoise.m.xdut.xcore.xmas.xm2{$finger}.msky130_fd_pr__nfet_01v8
  let s_master = s_master + part^2
end

* source resistors of M1 and M2
let s_loop_resistor = 0*onoise_spectrum
foreach unit 1 2 3 4
  foreach finger 1 2
    let part = onoise_r.xdut.xcore.xref.xr{$unit}{$finger}.x0.rbody
    let s_loop_resistor = s_loop_resistor + part^2
    let part = onoise_r.xdut.xcore.xref.xr{$unit}{$finger}.x0.rhead
    let s_loop_resistor = s_loop_resistor + part^2
  end
end
foreach finger 1 2
  let part = onoise_r.xdut.xcore.xmas.xrm{$finger}.x0.rbody
  let s_loop_resistor = s_loop_resistor + part^2
  let part = onoise_r.xdut.xcore.xmas.xrm{$finger}.x0.rhead
  let s_loop_resistor = s_loop_resistor + part^2
end

* bias branch
let s_bias = 0*onoise_spectrum
foreach device xmb.msky130_fd_pr__nfet_01v8_lvt xmf.msky130_fd_pr__nfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8
  let part = onoise.m.xdut.xbias.$device
  let s_bias = s_bias + part^2
end
let s_bias_resistor = 0*onoise_spectrum
foreach resistor xrf1 xrf2 xrb1 xrb2
  let part = onoise_r.xdut.xbias.{$resistor}.x0.rbody
  let s_bias_resistor = s_bias_resistor + part^2
  let part = onoise_r.xdut.xbias.{$resistor}.x0.rhead
  let s_bias_resistor = s_bias_resistor + part^2
end

* filter
let s_filter = 0*onoise_spectrum
foreach resistor 1 2 3 4 5
  let part = onoise_r.xdut.xfilt.xr{$resistor}.x0.rbody
  let s_filter = s_filter + part^2
  let part = onoise_r.xdut.xfilt.xr{$resistor}.x0.rhead
  let s_filter = s_filter + part^2
end

* reference shunt
let s_reference = onoise_rsh^2

* root sums of squares
foreach group unit unit_resistor switch refleg master loop_resistor bias bias_resistor filter reference
  let power = s_{$group}
  let share = sqrt(power[1])*1e12
  let share_1k = sqrt(power[0])*1e12
  echo "share_{$group} = $&share"
  echo "share_{$group}_1k = $&share_1k"
end

* The shares must account for the whole total.
let s_all = s_unit + s_unit_resistor + s_switch + s_refleg + s_master + s_loop_resistor + s_bias + s_bias_resistor + s_filter + s_reference
let rest = sqrt(abs(onoise_spectrum^2 - s_all))*1e12
let share_rest = rest[1]
let share_rest_1k = rest[0]
echo "share_rest = $&share_rest"
echo "share_rest_1k = $&share_rest_1k"
.endc
.end
