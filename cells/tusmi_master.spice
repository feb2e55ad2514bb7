* ------------------------------------------------------------------------------
* tusmi_master.spice    Wilson feedback device and master diode
* ------------------------------------------------------------------------------
.subckt tusmi_master xg y vdd vss
* xg:I y:B vdd:B vss:B

XM3   vdd xg  y   vss sky130_fd_pr__nfet_03v3_nvt w=4   l=0.9 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ native for room at iref; narrow, so the array stays off with no reference when hot
XM21  y   y   sm1 vss sky130_fd_pr__nfet_01v8     w=6   l=8   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ one unit of two fingers, 5 uA at y
XM22  y   y   sm2 vss sky130_fd_pr__nfet_01v8     w=6   l=8   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XRM1  sm1 vss vss sky130_fd_pr__res_high_po_0p69 l=86.2 $ M2's share of the matched source resistors
XRM2  sm2 vss vss sky130_fd_pr__res_high_po_0p69 l=86.2
.ends tusmi_master
