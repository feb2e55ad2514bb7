* ------------------------------------------------------------------------------
* tusmi_core.spice    Matched core: reference leg, master, array
* ------------------------------------------------------------------------------
.subckt tusmi_core x xg y g cg out code0 code1 code2 range vdd vss
* x:B xg:I y:B g:I cg:I out:O code0:I code1:I code2:I range:I vdd:B vss:B

XREF  x  y  cg vdd vss                          tusmi_refleg
XMAS  xg y  vdd vss                             tusmi_master
XARR  g  cg out code0 code1 code2 range vdd vss tusmi_array

.ends tusmi_core
