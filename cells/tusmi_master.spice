* ------------------------------------------------------------------------------
* tusmi_master.spice    Wilson feedback device and master diode
* ------------------------------------------------------------------------------
.subckt tusmi_master xg y vdd vss
* xg:I y:B vdd:B vss:B

XM3   vdd xg  y   vss sky130_fd_pr__nfet_03v3_nvt w=2.5 l=0.9 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ native for room at iref; narrow, to limit its hot leak into y with no reference
XM21  y   y   sm1 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one unit of two fingers, 5 uA at y
XM22  y   y   sm2 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XRM1  sm1 tm1 vss sky130_fd_pr__res_high_po_0p69 l=112 $ M2's share of the matched source resistors
XRM2  sm2 tm2 vss sky130_fd_pr__res_high_po_0p69 l=112
XWM1  tm1 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ held on, as under every finger
XWM2  tm2 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
.ends tusmi_master
