* ------------------------------------------------------------------------------
* tusmi_bias.spice    Wide-swing cascode bias, fed from y
* ------------------------------------------------------------------------------
.subckt tusmi_bias y cg vdd vss
* y:I cg:O vdd:B vss:B

* feeder, a quarter unit on y
XMF   f   y   sf  vss sky130_fd_pr__nfet_01v8     w=4   l=6   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1.25 uA, light load on y
XRF1  sf  sf1 vss sky130_fd_pr__res_high_po_0p69 l=112                                              $ two unit fingers' resistors at half the current, the unit's drop; ten bars, 114.0 kOhm drawn
XRF2  sf1 vss vss sky130_fd_pr__res_high_po_0p69 l=112

* pfet mirror, 1:4
XMP1  f   f   vdd vdd sky130_fd_pr__pfet_01v8     w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ wide, keeps f above the feeder's knee at ss_cold
XMP2  cg  f   vdd vdd sky130_fd_pr__pfet_01v8     w=16  l=2   nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74 $ 5 uA, the unit current

* wide-swing diode
XMB   cg  cg  sb  vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=8   nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ weak LVT, unit drains 91 mV to 142 mV above saturation (make margins)
XRB1  sb  vss vss sky130_fd_pr__res_high_po_0p69 l=112                                              $ two unit resistors in parallel at twice the current, so cg rises with the unit sources; two strings of five bars, 28.5 kOhm drawn
XRB2  sb  vss vss sky130_fd_pr__res_high_po_0p69 l=112
.ends tusmi_bias
