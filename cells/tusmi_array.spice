* ------------------------------------------------------------------------------
* tusmi_array.spice    Eight switched output units with bit drivers
* ------------------------------------------------------------------------------
.subckt tusmi_array g cg out code0 code1 code2 range vdd vss
* g:I cg:I out:O code0:I code1:I code2:I range:I vdd:B vss:B

* bit drivers
XD0N  n0  code0 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XD0P  n0  code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XE0N  p0  n0    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XE0P  p0  n0    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XD1N  n1  code1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XD1P  n1  code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XE1N  p1  n1    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XE1P  p1  n1    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XD2N  n2  code2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XD2P  n2  code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XE2N  p2  n2    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XE2P  p2  n2    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 

* range driver, nr closes the switches of the low range's stopped fingers
XDRN  nr  range vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same pair as a code bit's
XDRP  nr  range vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 
XERN  pr  nr    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XERP  pr  nr    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58 

* units, same size as M1
XU01  a0  g   s01 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ always on
XU02  a0  g   s02 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU11  a1  g   s11 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ bit 0
XU12  a1  g   s12 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU21  a2  g   s21 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ bit 1
XU22  a2  g   s22 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU31  a3  g   s31 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU32  a3  g   s32 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU41  a4  g   s41 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ bit 2
XU42  a4  g   s42 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU51  a5  g   s51 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU52  a5  g   s52 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU61  a6  g   s61 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU62  a6  g   s62 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU71  a7  g   s71 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XU72  a7  g   s72 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* source resistors, matched with M1's
XRS01 s01 t01 vss sky130_fd_pr__res_high_po_0p69 l=112 $ 55.4 kOhm, as under M1
XRS02 s02 t02 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS11 s11 t11 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS12 s12 t12 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS21 s21 t21 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS22 s22 t22 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS31 s31 t31 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS32 s32 t32 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS41 s41 t41 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS42 s42 t42 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS51 s51 t51 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS52 s52 t52 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS61 s61 t61 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS62 s62 t62 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS71 s71 t71 vss sky130_fd_pr__res_high_po_0p69 l=112
XRS72 s72 t72 vss sky130_fd_pr__res_high_po_0p69 l=112

* range switches, one under each finger, nr low stops one finger of every unit
XW01  t01 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 95 Ohm at ss_cold, wide so that vdd ripple on its gate moves the finger little
XW02  t02 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ held on, the same drop as an open-able one
XW11  t11 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW12  t12 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW21  t21 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW22  t22 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW31  t31 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW32  t32 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW41  t41 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW42  t42 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW51  t51 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW52  t52 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW61  t61 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW62  t62 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW71  t71 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW72  t72 nr  vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* cascodes
XK0   d0  cg  a0  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ LVT, so it stays saturated down to a 0.45 V output
XK1   d1  cg  a1  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK2   d2  cg  a2  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK3   d3  cg  a3  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK4   d4  cg  a4  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK5   d5  cg  a5  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK6   d6  cg  a6  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XK7   d7  cg  a7  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16

* transmission gates; L=0.5 keeps off leakage low when hot
XT0N  out vdd d0  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ held on, same drop as the switched units
XT0P  out vss d0  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT1N  out p0  d1  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide, so its drop at 0.45 V out stays small beside the cascode's V_DS
XT1P  out n0  d1  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT2N  out p1  d2  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT2P  out n1  d2  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT3N  out p1  d3  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT3P  out n1  d3  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT4N  out p2  d4  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT4P  out n2  d4  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT5N  out p2  d5  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT5P  out n2  d5  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT6N  out p2  d6  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT6P  out n2  d6  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT7N  out p2  d7  vss sky130_fd_pr__nfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 
XT7P  out n2  d7  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 

.ends tusmi_array
