* ------------------------------------------------------------------------------
* tusmi_filter.spice    Gate-line RC filter, y to g
* ------------------------------------------------------------------------------
.subckt tusmi_filter y g vss
* y:I g:O vss:B

* Rf, 5.33 MOhm of res_high_po_0p35 at tt, drawn as 30 straight bars of 178.335 um
XR1   y   r1  vss sky130_fd_pr__res_high_po_0p35 l=1070 $ 1.07 MOhm at tt, a fifth of Rf
XR2   r1  r2  vss sky130_fd_pr__res_high_po_0p35 l=1070 $ 1.07 MOhm at tt, a fifth of Rf
XR3   r2  r3  vss sky130_fd_pr__res_high_po_0p35 l=1070 $ 1.07 MOhm at tt, a fifth of Rf
XR4   r3  r4  vss sky130_fd_pr__res_high_po_0p35 l=1070 $ 1.07 MOhm at tt, a fifth of Rf
XR5   r4  g   vss sky130_fd_pr__res_high_po_0p35 l=1070 $ 1.07 MOhm at tt, a fifth of Rf

* Cf, 9 x 6.9 pF of cap_mim_m3_1 in tiles of 58.7 um; 1.7 times the area sets the 1 kHz noise at low R and C
XCF1  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF2  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF3  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF4  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF5  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF6  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF7  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF8  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
XCF9  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ one ninth of Cf
.ends tusmi_filter
