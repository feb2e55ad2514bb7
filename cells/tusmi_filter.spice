* ------------------------------------------------------------------------------
* tusmi_filter.spice    Gate-line RC filter, y to g
* ------------------------------------------------------------------------------
.subckt tusmi_filter y g vss
* y:I g:O vss:B

* Rf, 5 x 1 MOhm of res_high_po_0p35
XR1   y   r1  vss sky130_fd_pr__res_high_po_0p35 l=1070
XR2   r1  r2  vss sky130_fd_pr__res_high_po_0p35 l=1070
XR3   r2  r3  vss sky130_fd_pr__res_high_po_0p35 l=1070
XR4   r3  r4  vss sky130_fd_pr__res_high_po_0p35 l=1070
XR5   r4  g   vss sky130_fd_pr__res_high_po_0p35 l=1070

* Cf, 9 x 6.9 pF of cap_mim_m3_1; 1.7 times the area sets the 1 kHz noise at low R and C
XCF1  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF2  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF3  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF4  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF5  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF6  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF7  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF8  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7
XCF9  g   vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7

* wire loads, 0.1 fF/um between the resistor meanders
CWR1  r1  vss 2f
CWR2  r2  vss 2f
CWR3  r3  vss 2f
CWR4  r4  vss 2f
.ends tusmi_filter
