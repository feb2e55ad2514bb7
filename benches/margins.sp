TUSMI saturation margins of the master, schematic only
* ------------------------------------------------------------------------------
* margins.sp    Master saturation margins
* ------------------------------------------------------------------------------
.include cells/tusmi.spice

* Blocks that stay schematic. The core's own analog configuration lists only the
* core, so this deck brings them in itself; where they are listed, signoff drops
* these copies.
.include cells/tusmi_bias.spice
.include cells/tusmi_filter.spice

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

XDUT  iref out code0 code1 code2 vdd 0 tusmi

* ------------------------------------------------------------------------------
* Margins at the operating point
* ------------------------------------------------------------------------------
* The master is drawn in the core, whose devices the extraction renumbers, so
* run this bench with signoff sim --schematic.
.control
op

* V_DS - V_dsat; M4 is a native diode, which runs linear when hot, so it has none
let m3_mv = 1000*(v(vdd) - v(xdut.y) - @m.xdut.xcore.xmas.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2_mv = 1000*(v(xdut.y) - @m.xdut.xcore.xmas.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let c1_mv = 1000*(v(xdut.xcore.xref.w) - v(xdut.xcore.xref.z1) - @m.xdut.xcore.xref.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m1_mv = 1000*(v(xdut.xcore.xref.z1) - @m.xdut.xcore.xref.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m3_mv = $&m3_mv"
echo "m2_mv = $&m2_mv"
echo "c1_mv = $&c1_mv"
echo "m1_mv = $&m1_mv"
.endc
.end
