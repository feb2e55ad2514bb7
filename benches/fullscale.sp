TUSMI full-scale current, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* fullscale.sp    Full-scale current testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* Every leaf, so that the core's and the bias branch's analog configurations,
* which each list one drawn leaf, find the rest; where a cell is listed, signoff
* drops the copy here.
.include cells/tusmi_core.spice
.include cells/tusmi_refleg.spice
.include cells/tusmi_master.spice
.include cells/tusmi_array.spice
.include cells/tusmi_bias.spice
.include cells/tusmi_filter.spice
.include cells/tusmi_clamp.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
* The range's full scale is taken from the parameter, not from the pin, so a
* fault in the pin's driver cannot move the target with the current.
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Extraction renumbers the devices of the drawn leaves, so the saturation
* margins are in margins.sp, which runs on the schematic only.
.control
op
let iout = -i(Vout)
let err_pct = (iout*1e6/fullscale_ua - 1)*100
echo "err_pct = $&err_pct"

* room at the reference pin
let iref_room_v = v(vdd) - v(iref)
echo "iref_room_v = $&iref_room_v"
.endc
.end
