.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
TUSMI design notes
=========================

Each failure met while the sink was brought up at transistor level and while
its core was drawn is kept here with its cause and its fix, or with the reason
that it stands. Every figure names the run that made it and says whether the
core was simulated from its schematic or from its extracted layout. The bias
branch and the filter are always schematic. Runs named "per corner" are
``signoff sim signoff/tusmi.toml BENCH --corner C``, one bench and one corner
at a time, on the commit that drew the core (2026-12-25, signoff 1.6c).

1. False code-1 error in the transient benches
==============================================

The first function run reported code 1 off by 16 %. The output current rang
after each code edge, and a finer time step only shrank the ringing, so the
error came from the integration and not from the circuit.

The function, supply and power-up benches now set ``option method=gear``
before their transient. Code 1 then reads 10.021 uA at tt and the worst code
error is 0.21 %.

2. Output noise at 1 kHz misses the stretch row
===============================================

``noise_1k`` reads 80.6 pA/rtHz at tt, 76.2 at ss_cold, 83.5 at ff_hot and
89.4 at ss_cold_lowrc against 30 (extracted core, per corner). The per-block
shares at 1 kHz from ``make shares`` (schematic core) are given in the table
below for tt, in pA/rtHz.

======================== ========
Block                    1 kHz
======================== ========
Filter (Rf)              78.3
Array units              14.7
Reference leg            12.2
Bias branch              5.4
Switches, master, shunt  0.3
======================== ========

The filter pole sits near 800 Hz (5 MOhm, 40 pF), so at 1 kHz the array
gates still see most of Rf's own 4kTR noise, about 290 nV/rtHz, times the
array's 0.36 mS. Above the pole the gate noise falls as 1/(sqrt(Rf) Cf f), so
only a larger Cf at a smaller Rf helps within a fixed time constant. The time
constant itself is held by the power-up row, which needs 6.8 time constants
within 3 ms at ss_cold. Meeting 30 pA/rtHz needs the filter share near
22 pA/rtHz, which takes Rf near 0.4 MOhm and near 480 pF on G (near
0.24 mm2 of cap_mim_m3_1), or a faster start-up path around Rf. No attempt
at either has been made yet. The row is a stretch row, so it gates nothing,
and it stands on the pending list with its figure.

3. Bias branch noise over its budget
====================================

The plan gave cascodes, gates and the bias branch 0.5 pA/rtHz together at
100 kHz. The bias branch alone gives 1.68 pA/rtHz at tt, 2.15 at ss_cold,
1.52 at ff_hot and 2.31 at ss_cold_lowrc (``make shares``, schematic core).
Its noise reaches the output through CG and the array cascodes, and the pfet
mirror of the feeder multiplies the feeder's noise current by four. The total
still meets ``noise_100k`` at every corner (worst 5.05 pA/rtHz at ff_hot on
the extracted core, against 6), so no change was made. A filter on CG, or a
smaller mirror ratio with a larger feeder, is the way to recover the plan's
margin.

4. Output noise at ff_hot over its plan budget
==============================================

The plan budgeted 4.4 pA/rtHz at ff_hot, and the sink gives 5.05 pA/rtHz
there on the extracted core, with the array at 4.68, the filter at 1.08 and
the bias branch at 1.52 (``make shares``, schematic core). The array's share
is near its budget, and the excess comes from the bias branch (note 3) and
from the filter, whose resistance is lowest at ff_hot. Extraction added
0.005 pA/rtHz, and the row holds with 16 % margin.

5. Drain voltage and unmeasured budgets against the plan
========================================================

The plan put the array drain V_DA between 0.2 V and 0.3 V. It reads 0.231 V
at tt and 0.291 V at ff_hot, but 0.182 V at ss_cold and ss_cold_lowrc, below
the plan's range (``make margins``, schematic core). The units still hold the
headroom row there (0.26 % at worst), so the bias branch was kept as it is.
The cause was not traced.

Two plan budgets have no bench yet and were not measured: the off-state
leakage into ``out`` (10 nA at ff_hot with ``out`` at 1.6 V) and the
transmission-gate drop (10 mV at a 0.45 V output and 20 uA).

6. Loop margin at cold corners with low capacitors
==================================================

The first cut used 4.9 pF for Cc (two 35 x 35 um MIM pieces). Its loop bench
injected a voltage in series with M3's gate and read 59.5 degrees at tt, and
the added corner ss_cold_lowrc (ss, 1.62 V, -40 C, resistors and capacitors
low) read 52.8 degrees against 55. A low MIM corner shrinks Cc while the
second pole at Y stays on gate capacitance, and cold raises the crossover.

The series injection alone also reads high, because the impedance of X is not
negligible against the gate's at the crossover. The loop bench now injects a
voltage and a current at the break and combines them as
T = (Tv Ti - 1)/(Tv + Ti + 2). With the first cut's Cc it reads 58.8 degrees
at tt, 0.66 degrees under the single injection.

Cc is now four 35 x 35 um pieces (9.8 pF). The table below gives the loop
with it on the extracted core (per corner). The single injection still reads
0.27 to 0.35 degrees high, and power-up is unchanged at 1.08 ms to 1.78 ms.

============== ============ ============
Corner         Margin (deg) Crossover
============== ============ ============
tt             74.6         2.40 MHz
ss_cold        75.7         2.56 MHz
ff_hot         73.0         2.18 MHz
ss_cold_lowrc  71.7         3.22 MHz
============== ============ ============

7. Row benches on the extracted core
====================================

The first noise bench summed per-device noise vectors under the schematic's
device names, and the full-scale bench read M3's and M2's saturation voltage
by name. The extracted core renumbers its devices, so both benches would stop
ngspice and void their rows. The noise shares moved to ``benches/shares.sp``
and the master's margins to ``benches/margins.sp``. No row reads either, and
``make shares`` and ``make margins`` run them on the schematic core at the
four locked corners.

The full-scale bench also probed the replica and array drains by their
schematic names (``v(xdut.xcore.xref.z1)``). On the extracted core signoff
1.6c renames such a probe only where the extracted cell is the deck's top
instance, and here the core sits inside ``xdut``, so ngspice stopped with an
error after printing the full-scale figure. The layout cannot change this.
The V_Z - V_DA check moved to ``benches/margins.sp`` as well, and the tool's
limit stands on the pending list. The capacitance-only extraction leaves the
operating point nearly unchanged (full scale 0.1884 % on the schematic core
against 0.1886 % extracted at tt), so the schematic figure stands in for the
drawn one.

8. Failures met while drawing the core
======================================

The first layouts failed their checks in four ways, each fixed in
``layout/tusmi_core.py``.

- Tap pieces of the guard ring overlapped with their li1 inset, which left
  0.08 um li1 gaps at the corners. li1 now covers each tap, and ring pieces
  abut instead of overlapping.
- Magic's latch-up rules want every diffusion within 15 um of a tap, and the
  bit drivers sat about 20 um from one. A local n-tap and p-tap strip now lie
  under the drivers.
- Netgen cannot tell the symmetric units apart, so the extracted nets of
  z1 to z4 and a2 to a7 came out unnamed. Each inner net now carries a text
  label with its schematic name.
- A full met4 top plate on each Cc tile gave 0.45 pF from x to ``vss`` in
  Magic's extraction, a met4-to-met3 term that the capm between them would
  screen. The top plate is now drawn as met4 strips over the via3 columns,
  which brings the term down to 0.35 pF (3.6 % of Cc). The remainder was not
  traced.

M3's body taps on Y sit 0.3 um from its diffusion on three sides instead of
butting its source fingers, because a butted tap does not fit between the
0.5 um gate end-caps. The extracted netlist shows every finger of M3 with its
body on Y, within Magic's 0.55 um growth of the isolated p-well.

9. Source strap resistance
==========================

Extraction is of capacitance only, so the source strap's resistance is never
simulated and is given here by hand. Each row's strap is met1, 2.8 um wide
and 104.7 um long, about 4.7 Ohm end to end at the kit's 0.125 Ohm/sq, and is
fed from the row's centre into the guard ring. A column of 7 um is 0.31 Ohm,
and each finger draws 2.5 uA. The drop from the centre to column n is 4.7,
8.6, 11.7, 14.1, 15.6 and 16.4 uV for n = 1 to 6, and both fingers of a unit
see the same drop, since the rows are mirrored.

The spread from unit to unit is therefore 11.7 uV at most, or 0.014 % of a
unit's current at gm/Id = 12. M1's mean drop (12.1 uV) and the array's
(11.7 uV) differ by 0.4 uV, which moves the ratio by about 5 ppm.

10. Crossings of the ranges
===========================

``make crossings`` ran the full-scale, loop, headroom, noise and power-up
benches on the extracted core, and the margins bench on the schematic core,
at fourteen corners between the locked ones. Every binding row held at every
crossing, and no block was changed. The table below gives the worst figure
of each row across the crossings and where it fell.

================ ================= ===================================
Figure           Worst             Crossing
================ ================= ===================================
fullscale        0.286 %           ff, 1.98 V, 125 C, RC high
loop_pm          71.6 deg          fs, 1.62 V, -40 C, RC low
headroom         0.302 %           fs, 1.62 V, -40 C, RC low
noise_100k       5.08 pA/rtHz      ss, 1.62 V, 125 C, RC low
powerup          1.94 ms           ff, 1.98 V, 125 C, RC high
headroom_035     0.372 %           ss, 1.62 V, 125 C, RC high
noise_1k         90.8 pA/rtHz      ff, 1.98 V, -40 C, RC low (stretch)
================ ================= ===================================

Two plan budgets are missed narrowly at the same crossing (fs, 1.62 V,
-40 C). The room at ``iref`` is 0.347 V, 3 mV under the plan's 0.35 V, and
M1's drain margin V_DS - V_dsat is 54.7 mV against the plan's 60 mV. No row judges either figure. The datasheet
will give the reference's compliance from the room printed at each corner.
At hot crossings the native diode M4 runs in its linear region, because its
threshold is below zero. This is harmless, since the replica cascodes keep about
395 mV of margin there.

11. Model noise low with the gate line held
===========================================

The first model bench measured the array's own noise with G held by an ideal
source. The model then read the transistors' 100 kHz noise 0.30 dB low at tt,
and 1.31 dB low with Cf entered ten times too small (model bench per corner).
Per-device noise at 100 kHz showed the cause. The bias branch's share at the
output was 2.3 times larger in the sink than with G held, because its noise on
the cascode gates reaches G through the units' gate-drain capacitance, and an
ideal source on G shorts that path.

The array bench now runs twice. With G held it gives gm, the gates'
capacitance and Y's noise. With G fed through a noiseless Rf and a capacitor
that makes up C_G with the gates, it gives the array's noise as the sink sees
it. The model then reads within 0.005 dB to 0.023 dB at the four corners
(curves run), and 0.13 dB and 0.24 dB at tt and ss_cold_lowrc with the small
Cf (model bench per corner, the fault's patch applied to the filter by hand).

The first pole fit divided the response by its first point, which lies 0.01 %
below the pass-band at 10 Hz, and read a known 719 Hz pole 0.011 % high in
its unit test. It now fits the gain and the pole together.
