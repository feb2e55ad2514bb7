TUSMI supply rejection and supply current, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* psrr.sp    Supply rejection testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Only Vdd carries the ripple. The reference source and the code pins hang on
* quiet supplies of their own. The 20 MOhm shunt is first on the quiet supply,
* which gives the sink's own rejection, and then on vdd, as for a reference
* built on the chip's supply. Both resistors stay in the netlist, and the one
* out of use is set to 1e15 Ohm by alter, so the DC point is the same.
Vdd   vdd   0     dc {vdd} ac 1
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Rshv  vdd   iref  1e15
Vout  out   0     1.0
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
* Full-scale check, supply current and output current per volt of ripple
* ------------------------------------------------------------------------------
* The current is printed first and always. Nothing follows unless code 7
* carries 40 uA within 2 %, because a dead sink also rejects its supply, and
* the deck still ends normally.
*
* Each decade is a point of the sweep, so every figure is read at its own
* point, and a figure whose point is missing stops the run.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/40 - 1) lt 0.02
  let idd_ua = -i(Vdd)*1e6
  echo "idd_ua = $&idd_ua"

  ac dec 20 10 10meg
  let psrr_nav = abs(i(Vout))*1e9
  let psrr_deg = 180/pi*cph(-i(Vout))
  let at100 = abs(real(frequency)/100 - 1) lt 1e-6
  let at10k = abs(real(frequency)/10k - 1) lt 1e-6
  let at100k = abs(real(frequency)/100k - 1) lt 1e-6
  let at1m = abs(real(frequency)/1meg - 1) lt 1e-6
  let psrr_100_nav = mean(psrr_nav*at100)/mean(at100)
  let psrr_10k_nav = mean(psrr_nav*at10k)/mean(at10k)
  let psrr_100k_nav = mean(psrr_nav*at100k)/mean(at100k)
  let psrr_1m_nav = mean(psrr_nav*at1m)/mean(at1m)
  echo "psrr_100_nav = $&psrr_100_nav"
  echo "psrr_10k_nav = $&psrr_10k_nav"
  echo "psrr_100k_nav = $&psrr_100k_nav"
  echo "psrr_1m_nav = $&psrr_1m_nav"

  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt psrr_nav psrr_deg

  * shunt on the rippling supply
  alter Rsh = 1e15
  alter Rshv = 20Meg
  ac dec 20 10 10meg
  let shunt_nav = abs(i(Vout))*1e9
  let at100 = abs(real(frequency)/100 - 1) lt 1e-6
  let at10k = abs(real(frequency)/10k - 1) lt 1e-6
  let at100k = abs(real(frequency)/100k - 1) lt 1e-6
  let at1m = abs(real(frequency)/1meg - 1) lt 1e-6
  let psrr_shunt_100_nav = mean(shunt_nav*at100)/mean(at100)
  let psrr_shunt_10k_nav = mean(shunt_nav*at10k)/mean(at10k)
  let psrr_shunt_100k_nav = mean(shunt_nav*at100k)/mean(at100k)
  let psrr_shunt_1m_nav = mean(shunt_nav*at1m)/mean(at1m)
  echo "psrr_shunt_100_nav = $&psrr_shunt_100_nav"
  echo "psrr_shunt_10k_nav = $&psrr_shunt_10k_nav"
  echo "psrr_shunt_100k_nav = $&psrr_shunt_100k_nav"
  echo "psrr_shunt_1m_nav = $&psrr_shunt_1m_nav"
  wrdata psrr_shunt.txt shunt_nav
else
  echo "psrr: code 7 carries $&iout_ua uA, not 40 uA within 2 %, so no rejection is printed"
end
.endc
.end
