TUSMI output current noise from 10 Hz to 10 MHz, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* noisesweep.sp    Output noise spectrum and integrated noise testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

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
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k
.csparam range_param={range}

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check, spectrum and integrated noise
* ------------------------------------------------------------------------------
* The current is printed first and always. Nothing follows unless code 7
* carries the range's full scale, 40 uA / (1 + range), within 2 %, and the deck
* still ends normally.
*
* ngspice integrates the noise over its own sweep, so the band from 10 Hz to
* 100 kHz has a second run of its own.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"
let full_ua = 40/(1 + range_param)

if abs(iout_ua/full_ua - 1) lt 0.02
  * 10 Hz to 10 MHz
  noise v(sense) Vout dec 20 10 10meg
  let in_rms_10m_na = onoise_total*1e9
  echo "in_rms_10m_na = $&in_rms_10m_na"
  setplot previous
  let in_pa = onoise_spectrum*1e12
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt in_pa

  * 10 Hz to 100 kHz
  noise v(sense) Vout dec 20 10 100k
  let in_rms_na = onoise_total*1e9
  echo "in_rms_na = $&in_rms_na"
else
  echo "noisesweep: code 7 carries $&iout_ua uA, not $&full_ua uA within 2 %, so no noise is printed"
end
.endc
.end
