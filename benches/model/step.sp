TUSMI model parameters, code step 0 to 7 and back
* ------------------------------------------------------------------------------
* step.sp    Code-step block bench for the model
* ------------------------------------------------------------------------------
* The model bench includes the device under test, either the transistor sink
* or the fitted model, with the edge times tup and tdown, so both see the same
* code edges. Both edges must lie 100 us or more before the run ends at 2.51 ms.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vrs   rs    0     {vdd}
Iref  rs    iref  20u
Rsh   rs    iref  20Meg
Vout  out   0     1.0
Vc0   c0    0     pwl(0 0 {tup} 0 {tup + 1n} {vdd} {tdown} {vdd} {tdown + 1n} 0)
Vc1   c1    0     pwl(0 0 {tup} 0 {tup + 1n} {vdd} {tdown} {vdd} {tdown + 1n} 0)
Vc2   c2    0     pwl(0 0 {tup} 0 {tup + 1n} {vdd} {tdown} {vdd} {tdown + 1n} 0)
Rc0   c0    code0 1k
Rc1   c1    code1 1k
Rc2   c2    code2 1k
.param range=0
Vrg   rg    0     {vdd*range}
Rrg   rg    range 1k

* ------------------------------------------------------------------------------
* Transient from the code-0 operating point
* ------------------------------------------------------------------------------
* The trapezoidal rule read the transistors' kick with the wrong sign at 1 us
* steps, so the deck integrates with Gear.
.control
option method=gear
save i(Vout)
tran 0.1u 2.51m 0 1u
let iout = -i(Vout)
wrdata step_iout.txt iout
.endc
.end
