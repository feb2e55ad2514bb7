* ------------------------------------------------------------------------------
* tusmi_refleg.spice    Reference leg of the improved Wilson master
* ------------------------------------------------------------------------------
.subckt tusmi_refleg x y cg vdd vss
* x:B y:I cg:I vdd:B vss:B

* added diode
XM4   x   x   w   vss sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ native, small drop keeps w high at ss_cold

* replica cascodes, one per M1 unit
XC1   w   cg  z1  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ copy of the array cascode
XC2   w   cg  z2  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XC3   w   cg  z3  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XC4   w   cg  z4  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16

* M1, four units of two fingers
XM1A1 z1  y   s11 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ unit finger; W/L=1.33 keeps V_dsat low for the 0.35 V output
XM1A2 z1  y   s12 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1B1 z2  y   s21 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1B2 z2  y   s22 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1C1 z3  y   s31 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1C2 z3  y   s32 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1D1 z4  y   s41 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1D2 z4  y   s42 vss sky130_fd_pr__nfet_01v8     w=8   l=6   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* source resistors, one a finger, matched with the array's
XR11  s11 t11 vss sky130_fd_pr__res_high_po_0p69 l=112 $ 55.4 kOhm (kit model card, 27 C), 0.14 V at 2.5 uA; sets the units' gm, and with it the 1 kHz noise
XR12  s12 t12 vss sky130_fd_pr__res_high_po_0p69 l=112
XR21  s21 t21 vss sky130_fd_pr__res_high_po_0p69 l=112
XR22  s22 t22 vss sky130_fd_pr__res_high_po_0p69 l=112
XR31  s31 t31 vss sky130_fd_pr__res_high_po_0p69 l=112
XR32  s32 t32 vss sky130_fd_pr__res_high_po_0p69 l=112
XR41  s41 t41 vss sky130_fd_pr__res_high_po_0p69 l=112
XR42  s42 t42 vss sky130_fd_pr__res_high_po_0p69 l=112

* switches held on, matched with the array's range switches
XW11  t11 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ the array's switch, so every finger sees the same series resistance
XW12  t12 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW21  t21 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW22  t22 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW31  t31 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW32  t32 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW41  t41 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XW42  t42 vdd vss vss sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* loop compensation
XCC1  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ Cc, 4 x 2.47 pF at tt; half of it missed the 55 deg row at ss_cold_lowrc (52.8 deg, first core)
XCC2  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC3  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC4  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends tusmi_refleg
