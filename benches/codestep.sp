TUSMI code step 0 to 7 and back, and range step at code 7, out at 1.0 V
* ------------------------------------------------------------------------------
* codestep.sp    Code-step glitch and settling testbench
* ------------------------------------------------------------------------------
.include benches/tusmi_wired.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* All three bits rise together at 10 us. At code 7 the range pin rises 3 ms
* later and falls 3 ms after that, and the bits fall together 3 ms after the
* range is back at 0. The gate line settles with the filter, about 0.5 ms to 1 %
* at tt, so each state is held for 3 ms and its final value is the mean of the
* last 100 us. The range pin is stepped here, so the deck takes no range
* parameter.
.param tup         = 10u
.param trange_up   = 3.01m
.param trange_down = 6.01m
.param tdown       = 9.01m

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
Vrg   rg    0     pwl(0 0 {trange_up} 0 {trange_up + 1n} {vdd} {trange_down} {vdd} {trange_down + 1n} 0)
Rrg   rg    range 1k

XDUT  iref out code0 code1 code2 range vdd 0 tusmi

* time-step pacers
* Each pulse train puts a breakpoint on every corner of its pulses, which caps
* the step after an edge: 10 ps through the spike (about 3 ns), then 0.25 ns
* while the cascode gate line recovers (about 100 ns). A pulse needs a low time
* of its own, because ngspice sets no breakpoint past the first period without.
Vfu   fu    0     pulse(0 1 {tup}         10p   10p   10p   40p 125)
Rfu   fu    0     1Meg
Vfr   fr    0     pulse(0 1 {trange_up}   10p   10p   10p   40p 125)
Rfr   fr    0     1Meg
Vff   ff    0     pulse(0 1 {trange_down} 10p   10p   10p   40p 125)
Rff   ff    0     1Meg
Vfd   fd    0     pulse(0 1 {tdown}       10p   10p   10p   40p 125)
Rfd   fd    0     1Meg
Vpu   pu    0     pulse(0 1 {tup}         0.25n 0.25n 0.25n 1n  100)
Rpu   pu    0     1Meg
Vpr   pr    0     pulse(0 1 {trange_up}   0.25n 0.25n 0.25n 1n  100)
Rpr   pr    0     1Meg
Vpf   pf    0     pulse(0 1 {trange_down} 0.25n 0.25n 0.25n 1n  100)
Rpf   pf    0     1Meg
Vpd   pd    0     pulse(0 1 {tdown}       0.25n 0.25n 0.25n 1n  100)
Rpd   pd    0     1Meg

* ------------------------------------------------------------------------------
* Transient, glitch charge and settling of each edge
* ------------------------------------------------------------------------------
.control
option method=gear
save i(Vout)
tran 1n 12.01m 0 1u
let iout = -i(Vout)

* edge times, as the parameters above
let t_up = 10u
let t_range_up = 3.01m
let t_range_down = 6.01m
let t_down = 9.01m
let t_stop = 12.01m
if time[length(time) - 1] < t_stop - 1n
  echo "codestep: transient stopped early"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata codestep.txt iout

let edge = 0
while edge < 4
  if edge = 0
    set name = up
    let t_edge = t_up
    let t_end = t_range_up
  end
  if edge = 1
    set name = range_up
    let t_edge = t_range_up
    let t_end = t_range_down
  end
  if edge = 2
    set name = range_down
    let t_edge = t_range_down
    let t_end = t_down
  end
  if edge = 3
    set name = down
    let t_edge = t_down
    let t_end = t_stop
  end

  * final value, the mean of the last 100 us
  let tail = (time ge t_end - 100u)*(time le t_end)
  let ifinal = mean(iout*tail)/mean(tail)
  let dev = iout - ifinal

  * A failed measure keeps the value it had, so each one starts from a mark.
  let q_all = 1
  let q_fast = 1
  let t_fast = t_edge + 1u
  meas tran q_all integ dev from=$&t_edge to=$&t_end
  meas tran q_fast integ dev from=$&t_edge to=$&t_fast
  if q_all = 1
    echo "codestep: no glitch charge on the $name edge"
    quit 1
  end
  if q_fast = 1
    echo "codestep: no fast glitch charge on the $name edge"
    quit 1
  end

  let after = (time ge t_edge)*(time le t_end)
  let ipeak = vecmax(iout*after)
  let idip = vecmin(iout*after + (1 - after))

  * last sample outside 1 % of the final value
  let outside = (abs(dev/ifinal) gt 0.01)*after
  let moved = vecmax(outside)
  let tout = vecmax(time*outside)
  if tout > t_edge + (t_end - t_edge)/2
    echo "codestep: the $name edge settles too late for its final value"
    quit 1
  end

  let q_pc = q_all*1e12
  let q_1us_pc = q_fast*1e12
  let peak_ua = ipeak*1e6
  let dip_ua = idip*1e6
  let final_ua = ifinal*1e6
  echo "q_{$name}_pc = $&q_pc"
  echo "q_{$name}_1us_pc = $&q_1us_pc"
  echo "peak_{$name}_ua = $&peak_ua"
  echo "dip_{$name}_ua = $&dip_ua"
  echo "ifinal_{$name}_ua = $&final_ua"

  * settling time, to the last sample outside the band
  * An edge with no sample outside the band gets no settling time, because
  * tout then reads zero, and a sink that never moved would pass as one that
  * settles at once.
  if moved = 0
    echo "codestep: no sample of the $name edge left the 1 % band, so no settling time is printed"
  else
    let settle_us = (tout - t_edge)*1e6
    echo "settle_{$name}_us = $&settle_us"
  end
  let edge = edge + 1
end
.endc
.end
