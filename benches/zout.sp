TUSMI output impedance at code 7 and output capacitance at codes 0 and 7, out at 1.0 V
* ------------------------------------------------------------------------------
* zout.sp    Output impedance testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     dc 1.0 ac 1
Vc0   c0    0     {vdd}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check, impedance and capacitance
* ------------------------------------------------------------------------------
* The current is printed first and always. Nothing follows unless code 7
* carries 40 uA within 2 %, and the deck still ends normally.
*
* Each decade is a point of the sweep, so every figure is read at its own
* point, and a figure whose point is missing stops the run. The capacitance is
* Im(Y)/(2 pi f) at 1 MHz, where the phase of Y, printed beside it, is within a
* fraction of a degree of 90 deg. Below about 30 kHz the output's slower poles
* and zeros still shape Im(Y), so the reading rises there.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/40 - 1) lt 0.02
  * code 7
  ac dec 20 100 10meg
  let y = -i(Vout)
  let z_mohm = abs(1/y)/1e6
  let z_kohm = abs(1/y)/1e3
  let z_deg = 180/pi*cph(1/y)
  let cout_pf = imag(y)/(2*pi*real(frequency))*1e12
  let y_deg = 180/pi*cph(y)
  let at100 = abs(real(frequency)/100 - 1) lt 1e-6
  let at10k = abs(real(frequency)/10k - 1) lt 1e-6
  let at100k = abs(real(frequency)/100k - 1) lt 1e-6
  let at1m = abs(real(frequency)/1meg - 1) lt 1e-6
  let at10m = abs(real(frequency)/10meg - 1) lt 1e-6
  let zout_100_mohm = mean(z_mohm*at100)/mean(at100)
  let zout_10k_mohm = mean(z_mohm*at10k)/mean(at10k)
  let zout_100k_mohm = mean(z_mohm*at100k)/mean(at100k)
  let zout_1m_kohm = mean(z_kohm*at1m)/mean(at1m)
  let zout_10m_kohm = mean(z_kohm*at10m)/mean(at10m)
  let cout_code7_pf = mean(cout_pf*at1m)/mean(at1m)
  let yph_code7_deg = mean(y_deg*at1m)/mean(at1m)
  echo "zout_100_mohm = $&zout_100_mohm"
  echo "zout_10k_mohm = $&zout_10k_mohm"
  echo "zout_100k_mohm = $&zout_100k_mohm"
  echo "zout_1m_kohm = $&zout_1m_kohm"
  echo "zout_10m_kohm = $&zout_10m_kohm"
  echo "cout_code7_pf = $&cout_code7_pf"
  echo "yph_code7_deg = $&yph_code7_deg"
  set code7 = $curplot

  * code 0
  alter Vc0 dc = 0
  alter Vc1 dc = 0
  alter Vc2 dc = 0
  ac dec 20 100 10meg
  let y = -i(Vout)
  let z0_mohm = abs(1/y)/1e6
  let cout_pf = imag(y)/(2*pi*real(frequency))*1e12
  let y_deg = 180/pi*cph(y)
  let at1m = abs(real(frequency)/1meg - 1) lt 1e-6
  let cout_code0_pf = mean(cout_pf*at1m)/mean(at1m)
  let yph_code0_deg = mean(y_deg*at1m)/mean(at1m)
  echo "cout_code0_pf = $&cout_code0_pf"
  echo "yph_code0_deg = $&yph_code0_deg"

  set wr_singlescale
  set wr_vecnames
  wrdata zout.txt {$code7}.z_mohm {$code7}.z_deg z0_mohm
else
  echo "zout: code 7 carries $&iout_ua uA, not 40 uA within 2 %, so no impedance is printed"
end
.endc
.end
