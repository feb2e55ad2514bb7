* ------------------------------------------------------------------------------
* tusmi_wired.spice    Top level with the wiring between its cells
* ------------------------------------------------------------------------------
* The benches include this copy of cells/tusmi.spice, because signoff/tusmi.toml
* lists the drawn cells and so simulates none of the wiring that the macro draws
* between them. LVS of the macro reads cells/tusmi.spice, which holds no loads.
* Benches that place the cells themselves use tusmi_wiring alone.

* wiring between the cells, the macro's extraction less its cells' own (make wires)
.subckt tusmi_wiring iref y g cg vss
CWI   iref vss 37.9f
CWY   y    vss 24.3f
CWG   g    vss 99.2f
CWC   cg   vss 8.7f
.ends tusmi_wiring

.subckt tusmi iref out code0 code1 code2 range vdd vss
XCORE iref iref y g cg out code0 code1 code2 range vdd vss tusmi_core
XBIAS y  cg  vdd vss                                   tusmi_bias
XFILT y  g   vss                                       tusmi_filter
XCLMP iref g vdd vss                                   tusmi_clamp
XWIRE iref y g cg vss                                  tusmi_wiring
.ends tusmi
