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

* Cf, 9 x 4 pF of cap_mim_m3_1; with 4.3 pF of unit gates, g sees 40 pF
XCF1  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF2  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF3  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF4  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF5  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF6  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF7  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF8  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF9  g   vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire loads, 0.1 fF/um between the resistor meanders
CWR1  r1  vss 2f
CWR2  r2  vss 2f
CWR3  r3  vss 2f
CWR4  r4  vss 2f
.ends tusmi_filter
