* ------------------------------------------------------------------------------
* tusmi_refleg.spice    Reference leg of the improved Wilson master
* ------------------------------------------------------------------------------
.subckt tusmi_refleg x y cg vss
* x:B y:I cg:I vss:B

* added diode
XM4   x   x   w   vss sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ native, small drop keeps w high at ss_cold

* replica cascodes, one per M1 unit
XC1   w   cg  z1  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ copy of the array cascode
XC2   w   cg  z2  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XC3   w   cg  z3  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
XC4   w   cg  z4  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16

* M1, four units
XM1A  z1  y   vss vss sky130_fd_pr__nfet_01v8     w=12  l=8   nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16 $ unit: L=8 for flicker, W/L=1.5 for Vdsat
XM1B  z2  y   vss vss sky130_fd_pr__nfet_01v8     w=12  l=8   nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16
XM1C  z3  y   vss vss sky130_fd_pr__nfet_01v8     w=12  l=8   nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16
XM1D  z4  y   vss vss sky130_fd_pr__nfet_01v8     w=12  l=8   nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16

* loop compensation
XCC1  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ Cc, 4 x 2.45 pF, 62 deg at ss_cold_lowrc needs near 10 pF
XCC2  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC3  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC4  x   vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends tusmi_refleg
