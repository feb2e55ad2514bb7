TUSMI noise shares by block, schematic only
* ------------------------------------------------------------------------------
* shares.sp    Output noise shares by block
* ------------------------------------------------------------------------------
.include cells/tusmi.spice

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

XDUT  iref out code0 code1 code2 vdd 0 tusmi

* ------------------------------------------------------------------------------
* Shares at 1 kHz and 100 kHz
* ------------------------------------------------------------------------------
* Per-device noise vectors carry the schematic's device names, which the
* extracted core renumbers, so run this bench with signoff sim --schematic.
.control
noise v(sense) Vout lin 2 1k 100k 1
setplot noise1
let in_1k = onoise_spectrum[0]*1e12
let in_100k = onoise_spectrum[1]*1e12
echo "in_1k = $&in_1k"
echo "in_100k = $&in_100k"

* root sum of squares per block, at 1 kHz (index 0) and 100 kHz (index 1)
let s_unit = 0
let s_unit_1k = 0
foreach dev onoise.m.xdut.xcore.xarr.xu0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu2.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu3.msky130_fd_pr__nfet_01v8
  let part = $dev
  let s_unit = s_unit + part[1]^2
  let s_unit_1k = s_unit_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xu4.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu5.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu6.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xu7.msky130_fd_pr__nfet_01v8
  let part = $dev
  let s_unit = s_unit + part[1]^2
  let s_unit_1k = s_unit_1k + part[0]^2
end

let s_switch = 0
let s_switch_1k = 0
foreach dev onoise.m.xdut.xcore.xarr.xk0.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk3.msky130_fd_pr__nfet_01v8_lvt
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xk4.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk5.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk6.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xarr.xk7.msky130_fd_pr__nfet_01v8_lvt
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xt0n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt1n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt2n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt3n.msky130_fd_pr__nfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xt4n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt5n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt6n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xt7n.msky130_fd_pr__nfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xt0p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt1p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt2p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt3p.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xt4p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt5p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt6p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xt7p.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xd0n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xd0p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xd1n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xd1p.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xd2n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xd2p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xe0n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xe0p.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xarr.xe1n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xe1p.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcore.xarr.xe2n.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xarr.xe2p.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_switch = s_switch + part[1]^2
  let s_switch_1k = s_switch_1k + part[0]^2
end

let s_refleg = 0
let s_refleg_1k = 0
foreach dev onoise.m.xdut.xcore.xref.xm4.msky130_fd_pr__nfet_03v3_nvt onoise.m.xdut.xcore.xref.xm1a.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xref.xm1b.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xref.xm1c.msky130_fd_pr__nfet_01v8
  let part = $dev
  let s_refleg = s_refleg + part[1]^2
  let s_refleg_1k = s_refleg_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xref.xm1d.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xref.xc1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xref.xc2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xcore.xref.xc3.msky130_fd_pr__nfet_01v8_lvt
  let part = $dev
  let s_refleg = s_refleg + part[1]^2
  let s_refleg_1k = s_refleg_1k + part[0]^2
end
foreach dev onoise.m.xdut.xcore.xref.xc4.msky130_fd_pr__nfet_01v8_lvt
  let part = $dev
  let s_refleg = s_refleg + part[1]^2
  let s_refleg_1k = s_refleg_1k + part[0]^2
end

let s_master = 0
let s_master_1k = 0
foreach dev onoise.m.xdut.xcore.xmas.xm2.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xmas.xm3.msky130_fd_pr__nfet_01v8_lvt
  let part = $dev
  let s_master = s_master + part[1]^2
  let s_master_1k = s_master_1k + part[0]^2
end

let s_bias = 0
let s_bias_1k = 0
foreach dev onoise.m.xdut.xbias.xmb.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xbias.xmf.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8
  let part = $dev
  let s_bias = s_bias + part[1]^2
  let s_bias_1k = s_bias_1k + part[0]^2
end

let s_filter = 0
let s_filter_1k = 0
foreach dev onoise_r.xdut.xfilt.xr1.x0.rbody onoise_r.xdut.xfilt.xr1.x0.rhead onoise_r.xdut.xfilt.xr2.x0.rbody onoise_r.xdut.xfilt.xr2.x0.rhead
  let part = $dev
  let s_filter = s_filter + part[1]^2
  let s_filter_1k = s_filter_1k + part[0]^2
end
foreach dev onoise_r.xdut.xfilt.xr3.x0.rbody onoise_r.xdut.xfilt.xr3.x0.rhead onoise_r.xdut.xfilt.xr4.x0.rbody onoise_r.xdut.xfilt.xr4.x0.rhead
  let part = $dev
  let s_filter = s_filter + part[1]^2
  let s_filter_1k = s_filter_1k + part[0]^2
end
foreach dev onoise_r.xdut.xfilt.xr5.x0.rbody onoise_r.xdut.xfilt.xr5.x0.rhead
  let part = $dev
  let s_filter = s_filter + part[1]^2
  let s_filter_1k = s_filter_1k + part[0]^2
end

let s_reference = 0
let s_reference_1k = 0
foreach dev onoise_rsh
  let part = $dev
  let s_reference = s_reference + part[1]^2
  let s_reference_1k = s_reference_1k + part[0]^2
end

let share_unit = sqrt(s_unit)*1e12
let share_unit_1k = sqrt(s_unit_1k)*1e12
echo "share_unit = $&share_unit"
echo "share_unit_1k = $&share_unit_1k"
let share_switch = sqrt(s_switch)*1e12
let share_switch_1k = sqrt(s_switch_1k)*1e12
echo "share_switch = $&share_switch"
echo "share_switch_1k = $&share_switch_1k"
let share_refleg = sqrt(s_refleg)*1e12
let share_refleg_1k = sqrt(s_refleg_1k)*1e12
echo "share_refleg = $&share_refleg"
echo "share_refleg_1k = $&share_refleg_1k"
let share_master = sqrt(s_master)*1e12
let share_master_1k = sqrt(s_master_1k)*1e12
echo "share_master = $&share_master"
echo "share_master_1k = $&share_master_1k"
let share_bias = sqrt(s_bias)*1e12
let share_bias_1k = sqrt(s_bias_1k)*1e12
echo "share_bias = $&share_bias"
echo "share_bias_1k = $&share_bias_1k"
let share_filter = sqrt(s_filter)*1e12
let share_filter_1k = sqrt(s_filter_1k)*1e12
echo "share_filter = $&share_filter"
echo "share_filter_1k = $&share_filter_1k"
let share_reference = sqrt(s_reference)*1e12
let share_reference_1k = sqrt(s_reference_1k)*1e12
echo "share_reference = $&share_reference"
echo "share_reference_1k = $&share_reference_1k"

* the shares must account for the whole total
let s_all = s_unit + s_switch + s_refleg + s_master + s_bias + s_filter + s_reference
let share_rest = sqrt(abs(onoise_spectrum[1]^2 - s_all))*1e12
echo "share_rest = $&share_rest"
.endc
.end
