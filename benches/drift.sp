TUSMI full-scale drift from -40 C to 125 C, code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* drift.sp    Full-scale temperature drift testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The reference is an ideal 20 uA at every temperature, so the drift is the
* sink's own.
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
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Full-scale check and temperature sweep
* ------------------------------------------------------------------------------
* The current at the corner's own temperature is printed first and always.
* Nothing follows unless code 7 carries 40 uA within 2 %, and the deck still
* ends normally.
*
* A DC sweep of temp re-evaluates every model at each step. At tt it gave the
* same full scale, iref voltage and supply current, to six digits, as separate
* runs at -40 C and 125 C (signoff sim --at temp).
*
* Drift is given by the box method, (max - min)/(mean x 165 K), of the full
* scale and of its ratio to the current into iref, shunt included.
.control
op
let iout_ua = -i(Vout)*1e6
echo "iout_ua = $&iout_ua"

if abs(iout_ua/40 - 1) lt 0.02
  set tmin = -40
  set tmax = 125
  dc temp $tmin $tmax 5
  let fullscale_ua = -i(Vout)*1e6
  let ratio = -i(Vout)/(20u + (v(rs) - v(iref))/20Meg)

  let fs_min_ua = vecmin(fullscale_ua)
  let fs_max_ua = vecmax(fullscale_ua)
  let fs_drift_ppmk = (fs_max_ua - fs_min_ua)/(mean(fullscale_ua)*($tmax - $tmin))*1e6
  let ratio_drift_ppmk = (vecmax(ratio) - vecmin(ratio))/(mean(ratio)*($tmax - $tmin))*1e6
  echo "fs_min_ua = $&fs_min_ua"
  echo "fs_max_ua = $&fs_max_ua"
  echo "fs_drift_ppmk = $&fs_drift_ppmk"
  echo "ratio_drift_ppmk = $&ratio_drift_ppmk"

  set wr_singlescale
  set wr_vecnames
  wrdata drift.txt fullscale_ua ratio
else
  echo "drift: code 7 carries $&iout_ua uA, not 40 uA within 2 %, so no drift is printed"
end
.endc
.end
