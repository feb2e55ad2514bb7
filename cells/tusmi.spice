* ------------------------------------------------------------------------------
* tusmi.spice    TUSMI programmable bias-current sink, top level
* ------------------------------------------------------------------------------
.subckt tusmi iref out code0 code1 code2 range vdd vss
* iref:I out:O code0:I code1:I code2:I range:I vdd:B vss:B

* the Wilson loop closes here, iref on both x and xg
XCORE iref iref y g cg out code0 code1 code2 range vdd vss tusmi_core
XBIAS y  cg  vdd vss                                   tusmi_bias
XFILT y  g   vss                                       tusmi_filter
XCLMP iref g vdd vss                                   tusmi_clamp
.ends tusmi
