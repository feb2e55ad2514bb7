TUSMI function, codes 0 to 7 and back, 1 ms a code
* ------------------------------------------------------------------------------
* function.sp    Code-step function testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0

* code bits, 1 ns edges, slot k holds code k and slot 15 - k holds it again
Vc0   c0    0     pwl(0 0 1m 0 1.000001m {vdd} 2m {vdd} 2.000001m 0 3m 0 3.000001m {vdd}
+                     4m {vdd} 4.000001m 0 5m 0 5.000001m {vdd} 6m {vdd} 6.000001m 0
+                     7m 0 7.000001m {vdd} 9m {vdd} 9.000001m 0 10m 0 10.000001m {vdd}
+                     11m {vdd} 11.000001m 0 12m 0 12.000001m {vdd} 13m {vdd} 13.000001m 0
+                     14m 0 14.000001m {vdd} 15m {vdd} 15.000001m 0)
Vc1   c1    0     pwl(0 0 2m 0 2.000001m {vdd} 4m {vdd} 4.000001m 0 6m 0 6.000001m {vdd}
+                     10m {vdd} 10.000001m 0 12m 0 12.000001m {vdd} 14m {vdd} 14.000001m 0)
Vc2   c2    0     pwl(0 0 4m 0 4.000001m {vdd} 12m {vdd} 12.000001m 0)
Rc0   c0    code0 1k
Rc1   c1    code1 1k
Rc2   c2    code2 1k
.param range=0
.csparam unit_ua = {5/(1 + range)}
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* ------------------------------------------------------------------------------
* Transient and each code's current
* ------------------------------------------------------------------------------
* Each current is the mean of the samples in the last 100 us of its slot, after
* the gate line has settled from the code step, and is held to
* 5 uA x (code + 1) / (1 + range).
.control
* Gear integration, because the trapezoidal rule rang here and gave code 1 a
* false 16 % error that a finer step only shrank.
option method=gear
save i(Vout)
tran 2u 16m 0 5u
let iout = -i(Vout)
let code_err_pct = 0
let slot = 0
while slot < 16
  let code = slot
  set pass = up
  if slot > 7
    let code = 15 - slot
    set pass = down
  end
  let t1 = slot*1m + 0.9m
  let t2 = slot*1m + 1m
  let inside = (time ge t1) * (time le t2)
  if mean(inside)*length(inside) < 10
    echo "function: too few points in slot $&slot"
    quit 1
  end
  let icode = mean(iout*inside)/mean(inside)
  let inom = unit_ua*1e-6*(code + 1)
  let err = abs(icode/inom - 1)*100
  if err > code_err_pct
    let code_err_pct = err
  end
  let i_ua = icode*1e6
  set codename = "$&code"
  echo "i_$pass{$codename}_ua = $&i_ua"
  let slot = slot + 1
end
echo "code_err_pct = $&code_err_pct"
.endc
.end
