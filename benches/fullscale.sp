TUSMI full-scale current, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* fullscale.sp    Full-scale current testbench
* ------------------------------------------------------------------------------
.include cells/tusmi.spice

* Blocks that stay schematic. The core's own analog configuration lists only the
* core, so this deck brings them in itself; where they are listed, signoff drops
* these copies.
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

XDUT  iref out code0 code1 code2 vdd 0 tusmi

* ------------------------------------------------------------------------------
* Operating point and diagnostics
* ------------------------------------------------------------------------------
* The bias branch stays schematic, so its devices keep their names here. The
* master's margins and the replica drain check are in margins.sp, which runs
* on the schematic only, because signoff renames no probe of a net inside the
* extracted core when the core sits below the top instance.
.control
op
let iout = -i(Vout)
let err_pct = (iout/40u - 1)*100
echo "err_pct = $&err_pct"

* room at the reference pin
let iref_room_v = v(vdd) - v(iref)
echo "iref_room_v = $&iref_room_v"

* saturation margins, bias branch
* The feeder's and the wide-swing diode's V_DS are taken from their source nets,
* above the source resistors.
let mf = v(xdut.xbias.f) - v(xdut.xbias.sf) - @m.xdut.xbias.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let mp1 = v(vdd) - v(xdut.xbias.f) - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mp2 = v(vdd) - v(xdut.cg) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mb = v(xdut.cg) - v(xdut.xbias.sb) - @m.xdut.xbias.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bias_sat_min_mv = 1000*mf
if mp1 < bias_sat_min_mv/1000
  let bias_sat_min_mv = 1000*mp1
end
if mp2 < bias_sat_min_mv/1000
  let bias_sat_min_mv = 1000*mp2
end
if mb < bias_sat_min_mv/1000
  let bias_sat_min_mv = 1000*mb
end
echo "bias_sat_min_mv = $&bias_sat_min_mv"
.endc
.end
