* ------------------------------------------------------------------------------
* tusmi_master.spice    Wilson feedback device and master diode
* ------------------------------------------------------------------------------
.subckt tusmi_master xg y vdd vss
* xg:I y:B vdd:B vss:B

XM3   vdd xg  y   y   sky130_fd_pr__nfet_01v8_lvt w=48  l=0.5 nf=8 ad=6.96  as=8.7   pd=50.32 ps=62.9  $ LVT in its own p-well, body on y; wide, so x stays below vdd - 0.35 V at ss_cold
XM2   y   y   vss vss sky130_fd_pr__nfet_01v8     w=12  l=8   nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16 $ one unit, 5 uA at y
.ends tusmi_master
