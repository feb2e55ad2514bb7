TUSMI output current noise, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* noise.sp    Output current noise testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* Every cell below the top level. A configuration that lists a cell uses its
* own netlist of it and drops the copy here, so this deck serves the sink's
* configuration, the drawn filter's and the macro's alike.
.include cells/tusmi_core.spice
.include cells/tusmi_refleg.spice
.include cells/tusmi_master.spice
.include cells/tusmi_array.spice
.include cells/tusmi_bias.spice
.include cells/tusmi_clamp.spice
.include cells/tusmi_filter.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* H1 turns the current in Vout into v(sense) at 1 V/A and adds no noise.
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     dc 1.0 ac 1
H1    sense 0     Vout 1
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
.csparam fullscale_ua = {40/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check and noise at 1 kHz and 100 kHz
* ------------------------------------------------------------------------------
* The current is printed first and always. No density follows unless code 7
* carries the range's full scale, 40 uA / (1 + range), within 2 %, because a
* starved or mis-coded sink also makes less noise, and the deck still ends
* normally so that its current row judges it. The full scale comes from the
* parameter, not from the range pin, which a fault could move with the current.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/fullscale_ua - 1) lt 0.02
  noise v(sense) Vout lin 2 1k 100k 1
  setplot noise1
  let in_1k = onoise_spectrum[0]*1e12
  let in_100k = onoise_spectrum[1]*1e12
  echo "in_1k = $&in_1k"
  echo "in_100k = $&in_100k"
else
  echo "noise: code 7 carries $&iout_ua uA, not $&fullscale_ua uA within 2 %, so no density is printed"
end
.endc
.end
