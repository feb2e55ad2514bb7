TUSMI saturation margins, replica drain and range switches, schematic only
* ------------------------------------------------------------------------------
* margins.sp    Saturation margins and replica drain voltage
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k
.csparam range_param={range}

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Margins at the operating point
* ------------------------------------------------------------------------------
* The master and the bias branch are drawn, and extraction renumbers their
* devices, so run this bench with signoff sim --schematic.
.control
op

* replica against array drains
let vz = (v(xdut.xcore.xref.z1) + v(xdut.xcore.xref.z2) + v(xdut.xcore.xref.z3) + v(xdut.xcore.xref.z4))/4
let vda = (v(xdut.xcore.xarr.a0) + v(xdut.xcore.xarr.a1) + v(xdut.xcore.xarr.a2) + v(xdut.xcore.xarr.a3) + v(xdut.xcore.xarr.a4) + v(xdut.xcore.xarr.a5) + v(xdut.xcore.xarr.a6) + v(xdut.xcore.xarr.a7))/8
let vz_vda_mv = (vz - vda)*1000
let vda_v = vda
echo "vz_vda_mv = $&vz_vda_mv"
echo "vda_v = $&vda_v"

* V_DS - V_dsat, with V_DS taken above each source resistor
* M4 is a native diode, which runs linear when hot, so it has no margin here.
let m3_mv = 1000*(v(vdd) - v(xdut.y) - @m.xdut.xcore.xmas.xm3.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let c1_mv = 1000*(v(xdut.xcore.xref.w) - v(xdut.xcore.xref.z1) - @m.xdut.xcore.xref.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])

* master diode M2, least of its two fingers
let m2_mv = 1e6
foreach finger 1 2
  let next = 1000*(v(xdut.y) - v(xdut.xcore.xmas.sm{$finger}) - @m.xdut.xcore.xmas.xm2{$finger}.msky130_fd_pr__nfet_01v8[vdsat])
  if next lt m2_mv
    let m2_mv = next
  end
end

* M1, least of its eight fingers
let m1_mv = 1e6
let index = 1
foreach letter a b c d
  foreach finger 1 2
    let next = 1000*(v(xdut.xcore.xref.z$&index) - v(xdut.xcore.xref.s{$&index}{$finger}) - @m.xdut.xcore.xref.xm1{$letter}{$finger}.msky130_fd_pr__nfet_01v8[vdsat])
    if next lt m1_mv
      let m1_mv = next
    end
  end
  let index = index + 1
end

* array units, least of the fingers that conduct (range high stops eight)
let unit_mv = 1e6
foreach unit 0 1 2 3 4 5 6 7
  foreach finger 1 2
    let next = 1000*(v(xdut.xcore.xarr.a{$unit}) - v(xdut.xcore.xarr.s{$unit}{$finger}) - @m.xdut.xcore.xarr.xu{$unit}{$finger}.msky130_fd_pr__nfet_01v8[vdsat])
    let current = @m.xdut.xcore.xarr.xw{$unit}{$finger}.msky130_fd_pr__nfet_01v8[id]
    if next lt unit_mv and current gt 1u
      let unit_mv = next
    end
  end
end

* bias branch, least of the feeder, both pfets and the diode
let mf = v(xdut.xbias.f) - v(xdut.xbias.sf) - @m.xdut.xbias.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let mp1 = v(vdd) - v(xdut.xbias.f) - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mp2 = v(vdd) - v(xdut.cg) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mb = v(xdut.cg) - v(xdut.xbias.sb) - @m.xdut.xbias.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bias_mv = 1000*mf
if 1000*mp1 lt bias_mv
  let bias_mv = 1000*mp1
end
if 1000*mp2 lt bias_mv
  let bias_mv = 1000*mp2
end
if 1000*mb lt bias_mv
  let bias_mv = 1000*mb
end

echo "m3_mv = $&m3_mv"
echo "m2_mv = $&m2_mv"
echo "c1_mv = $&c1_mv"
echo "m1_mv = $&m1_mv"
echo "unit_mv = $&unit_mv"
echo "bias_mv = $&bias_mv"

* range switches: the largest closed resistance and the stopped fingers' leakage
let switch_ohm = 0
let stopped_na = 0
foreach unit 0 1 2 3 4 5 6 7
  foreach finger 1 2
    let current = @m.xdut.xcore.xarr.xw{$unit}{$finger}.msky130_fd_pr__nfet_01v8[id]
    let ohm = v(xdut.xcore.xarr.t{$unit}{$finger})/current
    if abs(current) gt 1u and ohm gt switch_ohm
      let switch_ohm = ohm
    end
  end
end
foreach stopped 01 12 21 32 42 51 61 72
  let stopped_na = stopped_na + 1e9*abs(@m.xdut.xcore.xarr.xw{$stopped}.msky130_fd_pr__nfet_01v8[id])
end
let index = 1
foreach letter 1 2 3 4
  foreach finger 1 2
    let ohm = v(xdut.xcore.xref.t{$letter}{$finger})/@m.xdut.xcore.xref.xw{$letter}{$finger}.msky130_fd_pr__nfet_01v8[id]
    if ohm gt switch_ohm
      let switch_ohm = ohm
    end
  end
end
foreach finger 1 2
  let ohm = v(xdut.xcore.xmas.tm{$finger})/@m.xdut.xcore.xmas.xwm{$finger}.msky130_fd_pr__nfet_01v8[id]
  if ohm gt switch_ohm
    let switch_ohm = ohm
  end
end
echo "switch_ohm = $&switch_ohm"

* the range driver's supply current, both inverters' off devices
let driver_na = 1e9*(abs(@m.xdut.xcore.xarr.xdrn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xarr.xerp.msky130_fd_pr__pfet_01v8[id]))
if range_param gt 0.5
  let driver_na = 1e9*(abs(@m.xdut.xcore.xarr.xdrp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xarr.xern.msky130_fd_pr__nfet_01v8[id]))
end
echo "driver_na = $&driver_na"

* the stopped fingers carry their share with range low, so only range high gives a leakage
if range_param gt 0.5
  echo "stopped_leak_na = $&stopped_na"
end
.endc
.end
