TUSMI output current against output voltage, codes 0 to 7
* ------------------------------------------------------------------------------
* iv.sp    Output characteristic testbench, every code
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
.param code = 0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     {vdd*bit0}
Rc0   c0    code0 1k
Vc1   c1    0     {vdd*bit1}
Rc1   c1    code1 1k
Vc2   c2    0     {vdd*bit2}
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Sweep of every code
* ------------------------------------------------------------------------------
.control
set curves = ( )
let code = 0
while code < 8
  set codename = "$&code"
  alterparam code = $codename
  reset
  dc Vout 0 1.8 0.01
  let i_code{$codename} = -i(Vout)
  set curves = ( $curves {$curplot}.i_code{$codename} )

  let at1v = abs(v(out) - 1.0) lt 1m
  let i_ua = mean(i_code{$codename}*at1v)/mean(at1v)*1e6
  if i_ua <= 0
    echo "iv: no current at 1.0 V, code $codename"
    quit 1
  end
  echo "i_code{$codename}_ua = $&i_ua"
  let code = code + 1
end

* one file, the sweep voltage then each code's current in A
set wr_singlescale
set wr_vecnames
wrdata iv.txt $curves
.endc
.end
