TUSMI replica drain against the array drains, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* drain.sp    Replica and array drain voltages testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* every leaf, dropped by signoff where it lists the cell
.include cells/tusmi_core.spice
.include cells/tusmi_refleg.spice
.include cells/tusmi_master.spice
.include cells/tusmi_array.spice
.include cells/tusmi_bias.spice
.include cells/tusmi_filter.spice
.include cells/tusmi_clamp.spice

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
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Replica against array drains
* ------------------------------------------------------------------------------
* The drain nets are read through the extracted core's flattened names
* (xref_z1 for the schematic's xref.z1), so this deck needs the drawn core.
* The code-7 current is printed first, and the drains only on a sink within
* 2 % of its range's full scale, because a dead sink also matches its drains.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/fullscale_ua - 1) lt 0.02
  let vz = (v(xdut.xcore.xref_z1) + v(xdut.xcore.xref_z2) + v(xdut.xcore.xref_z3) + v(xdut.xcore.xref_z4))/4
  let vda = (v(xdut.xcore.xarr_a0) + v(xdut.xcore.xarr_a1) + v(xdut.xcore.xarr_a2) + v(xdut.xcore.xarr_a3) + v(xdut.xcore.xarr_a4) + v(xdut.xcore.xarr_a5) + v(xdut.xcore.xarr_a6) + v(xdut.xcore.xarr_a7))/8
  let vz_vda_mv = (vz - vda)*1000
  echo "vz_vda_mv = $&vz_vda_mv"
else
  echo "drain: code 7 carries $&iout_ua uA, not $&fullscale_ua uA within 2 %, so no drain voltage is printed"
end
.endc
.end
