* ------------------------------------------------------------------------------
* tusmi_core.spice    Matched core: reference leg, master, array
* ------------------------------------------------------------------------------
.subckt tusmi_core x xg y g cg out code0 code1 code2 vdd vss
* x:B xg:I y:B g:I cg:I out:O code0:I code1:I code2:I vdd:B vss:B

XREF  x  y  cg vss                              tusmi_refleg
XMAS  xg y  vdd vss                             tusmi_master
XARR  g  cg out code0 code1 code2 vdd vss       tusmi_array

* wire loads, 0.1 fF/um over the 100 x 80 um core
CWY   y   vss 15f  $ 150 um, M1 gates, M2 and the core pin
CWG   g   vss 20f  $ 200 um, gate line along the unit row
CWC   cg  vss 20f  $ 200 um, cascode row
CWO   out vss 15f  $ 150 um, gate row to the pin
.ends tusmi_core
