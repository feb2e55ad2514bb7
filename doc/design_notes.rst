.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
TUSMI design notes
=========================

Each failure met while the sink was brought up at transistor level and while
its cells were drawn is kept here with its cause and its fix, or with the
reason that it stands. Every figure names the run that made it and says
whether the cells were simulated from their schematics or from their
extracted layouts. Runs named "per corner" are
``signoff sim signoff/tusmi.toml BENCH --corner C``, one bench and one corner
at a time (2026-12-25, signoff 1.6c). Notes 1 to 9 and the first part of note
11 were written for the first drawn core, before its units were degenerated,
and their figures are of that sink. The last paragraph of note 11 and notes
12 to 17 are of the degenerated sink and its redrawn core, with the bias
branch, the filter and the clamp still schematic. Notes 18 and 19 are of
the drawn macro before the range switches were added, and notes 7, 10 and 20
of the macro with them.

The notes judge the design against the budgets below as well as against the
specification's rows. The first four were set for the first sink, before
the units were degenerated.

=============================================== ==================================================
Quantity                                        Budget
=============================================== ==================================================
Cascodes, gates and bias branch together        0.5 pA/rtHz at 100 kHz, code 7
Output noise at 100 kHz at ff_hot               4.4 pA/rtHz
Array drain V_DA                                0.2 V to 0.3 V
Transmission-gate drop                          10 mV at most at a 0.45 V output and 20 uA
Off-state leakage into ``out``                  10 nA at most at ff_hot, ``out`` at 1.6 V
Room at ``iref`` below ``vdd``                  0.35 V at least at ss_cold and every crossing
Power-up at ss_cold                             2.5 ms
Output with no reference source                 1 % of full scale at most
=============================================== ==================================================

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
0.24 mm2 of cap_mim_m3_1), or a faster start-up path around Rf. Neither was
taken. A resistor under every matched unit lowers the array's transconductance
instead, and the row is now met at every corner (note 13).

3. Bias branch noise over its budget
====================================

Cascodes, gates and the bias branch were budgeted 0.5 pA/rtHz together at
100 kHz. The bias branch alone gives 1.68 pA/rtHz at tt, 2.15 at ss_cold,
1.52 at ff_hot and 2.31 at ss_cold_lowrc (``make shares``, schematic core).
Its noise reaches the output through CG and the array cascodes, and the pfet
mirror of the feeder multiplies the feeder's noise current by four. The total
still meets ``noise_100k`` at every corner (worst 5.05 pA/rtHz at ff_hot on
the extracted core, against 6), so no change was made. A filter on CG, or a
smaller mirror ratio with a larger feeder, is the way to recover the
budget's margin.

4. Output noise at ff_hot over its budget
=========================================

The budget was 4.4 pA/rtHz at ff_hot, and the sink gives 5.05 pA/rtHz
there on the extracted core, with the array at 4.68, the filter at 1.08 and
the bias branch at 1.52 (``make shares``, schematic core). The array's share
is near its budget, and the excess comes from the bias branch (note 3) and
from the filter, whose resistance is lowest at ff_hot. Extraction added
0.005 pA/rtHz, and the row holds with 16 % margin.

5. Drain voltage and unmeasured budgets
=======================================

The budget put the array drain V_DA between 0.2 V and 0.3 V. It reads 0.231 V
at tt and 0.291 V at ff_hot, but 0.182 V at ss_cold and ss_cold_lowrc, below
that range (``make margins``, schematic core). The units still hold the
headroom row there (0.26 % at worst), so the bias branch was kept as it is.
The cause was not traced.

Two budgets had no bench then and were not measured: the off-state leakage
into ``out`` and the transmission-gate drop. The leakage now has a bench and
a row of its own (5.40 nA at ff_hot, CI run, note 17). The drop still has no
bench, and the ``headroom`` row judges its effect.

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
schematic names (``v(xdut.xcore.xref.z1)``), and ngspice stopped with an
error on the extracted core after printing the full-scale figure. signoff
flattens the names of an extracted cell's inner nets (``xref/z1`` becomes
``xref_z1``), and only the dotted hierarchical name stops ngspice. The
full-scale bench therefore reads the four replica drains and the eight array
drains as ``v(xdut.xcore.xref_z1)`` and ``v(xdut.xcore.xarr_a0)``, prints the
mean V_Z less the mean V_DA, and the own row ``drain_match`` holds it within
10 mV. It reads -1.92 mV at tt, 1.22 mV at ss_cold, -3.91 mV at ff_hot and
0.66 mV at ss_cold_lowrc on the extracted core (sink run of the range
change, ``signoff run signoff/tusmi.toml``), against -1.98, 1.15, -3.97 and
0.60 mV on the schematic (``make margins``). The saturation margins need
each device's own figures, which extraction renumbers, so they stay on the
schematic in ``make margins``.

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
  which brings the term down to 0.35 pF (3.6 % of Cc). The remainder was
  traced when the core was drawn again (note 14).

M3's body taps on Y sit 0.3 um from its diffusion on three sides instead of
butting its source fingers, because a butted tap does not fit between the
0.5 um gate end-caps. The extracted netlist shows every finger of M3 with its
body on Y, within Magic's 0.55 um growth of the isolated p-well.

9. Source strap resistance
==========================

The redrawn core has no source strap, and note 14 gives the wiring to each
finger's source resistor. The figures below are of the first drawn core.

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

``make crossings`` ran the full-scale, loop, headroom, noise, power-up,
no-reference, leakage and start-up benches on the four extracted cells
joined through the wired top level, and the margins and clamp benches on the
schematic, at sixteen corners between the locked ones. The last two
crossings, sf and fs at 1.98 V, 125 C with low R/C, were added for the hot
native M3 (note 17). The run below was made on the macro with its range
switches (note 20), and the benches that a ``range`` high row reads
(full-scale, headroom and noise) ran in both ranges. Every binding row and
every own row held at every crossing, and no block was changed. The 0.35 V
stretch row was missed at three hot crossings. The table below gives the
worst figure of each row across the crossings and where it fell.

================ ================= ===================================
Figure           Worst             Crossing
================ ================= ===================================
fullscale        0.272 %           sf, 1.98 V, 125 C, RC low
fullscale_low    0.389 %           sf, 1.98 V, 125 C, RC low
loop_pm          83.2 deg          ss, 1.62 V, 125 C, RC low
headroom         0.246 %           ff, 1.98 V, 125 C, RC high
headroom_low     0.232 %           ff, 1.98 V, 125 C, RC high
noise_100k       2.64 pA/rtHz      ss, 1.62 V, 125 C, RC low
noise_100k_low   1.89 pA/rtHz      ss, 1.62 V, 125 C, RC low
noise_1k         28.4 pA/rtHz      ss, 1.62 V, 125 C, RC low
powerup          2.72 ms           ff, 1.98 V, 125 C, RC high
noref            0.273 %           fs, 1.62 V, -40 C, RC low
leakage          6.06 nA           sf, 1.62 V, 125 C, RC low
startup_late     0.543 %           ff, 1.98 V, 125 C, RC high
headroom_035     1.601 % (missed)  ff, 1.98 V, 125 C, RC high
================ ================= ===================================

The 0.35 V row also read 1.592 % at ss, 1.62 V, 125 C, RC high and 1.575 % at
fs, 1.98 V, 125 C, RC high, and held at the thirteen other crossings (0.83 %
at worst). No row judges a crossing, and note 15 gives the attempts on that
row. The least room at ``iref`` in this run is 0.432 V (fs, 1.62 V, -40 C,
RC low); with high R and C at that point it is lower, 0.377 V (datasheet
section 7). Both are above the budget's 0.35 V. The margins bench gives at
least 83.3 mV to M1's fingers and 82.4 mV to the array units less their
resistor drops (fs, 1.62 V, -40 C), at
least 103 mV to the replica cascodes (sf, 1.98 V, 125 C), at least 111 mV to
the bias branch (sf, 1.62 V, -40 C), V_Z - V_DA within 4.44 mV, and at most
146 Ohm to a closed range switch (ss, 1.62 V, 125 C). Power-up reached
2.72 ms against the 3 ms row at the crossings with high R and C and hot,
above the 2.5 ms budget, which is set at ss_cold alone. At hot crossings the
native diode M4 runs in its linear region, because its threshold is below
zero, which is harmless while the replica cascodes keep that margin. The
noise bench's current read 40.04 uA to 40.11 uA, and 20.05 uA to 20.08 uA
with ``range`` high. The power-up and start-up benches, whose reference is the
pfet mirror, read 39.75 uA to 40.15 uA, the least at fs, 1.62 V, -40 C, and X
stayed under 1.19 V. The no-reference and start-up benches stayed steady at
every crossing (drift over the last 1 ms at most 1.2e-6 % and 0.0077 %), so
the clamp did not chatter. With ``vdd`` at 0 V the leakage bench read at most
207 nA into ``out`` at 0.3 V (fs, 1.98 V, 125 C). The clamp alone switched at
0.39 V to 0.60 V of ``x``.

The crossings runs made before the range switches, and before the bias
branch, the filter and the clamp were drawn, read within 0.01 % of full
scale, 0.1 deg and 0.1 pA/rtHz of these figures, apart from the start-up
currents, which the ideal reference of those runs held at 40.04 uA at least.
The first sink's crossings, before the degeneration, read 90.8 pA/rtHz at
1 kHz at worst and 0.347 V of room at ``iref``.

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

With the degenerated units the model bench also runs the array and the gate
line at code 0 and through a code step from 0 to 7 and back, because each unit
that is off sits in its linear region. Those units add 0.41 pF to 0.44 pF to
G each and move 114 fC to 141 fC onto G whenever they switch, which holds the
output 5.4 % to 6.6 % high 10 us after a step from code 0 to 7 (model bench,
CI run, extracted cells, four corners). The model carries both. The
``model_step`` row holds the model's current 10 us and 100 us after that step
within 1 % of full scale of the transistors', and it reads at most 0.009 %
(ff_hot). The charge is fitted at 10 us, so the 100 us figure is the test. The array's noise
is split into the units' own noise, which adds with the number of units on,
and the shared noise of the cascode bias, which adds with its square. This
took the model's error at code 0 from 0.40 dB to 0.75 dB down to at most
0.0051 dB (CI run). The step deck integrates with Gear, because the trapezoidal rule got
the sign of the transistors' kick wrong at 1 us steps.

12. Row benches that passed on a dead sink
==========================================

The noise and supply benches printed their figures without looking at the
operating point, and a sink that carries less current also makes less noise
and draws less supply current. With the reference source at zero the noise
row read 0.28 pA/rtHz and the supply row 0.036 uA, both met. The power-up
bench accepted any final current over 20 uA and settled against its own last
sample, so a sink held at code 3 settled at 20.04 uA and read 1.47 ms, met.

Both the noise and the supply bench now take an operating point first and
stop with a reason unless code 7 carries 40 uA within 2 %. The power-up bench
stops unless its current at 8 ms lies within 2 % of 40 uA and moves by less
than 0.2 % over the last millisecond. A check against the bench's own
operating point would not do, because a stuck or inverted code moves both
alike. The code-step bench prints no settling time for an edge after which
no sample left the 1 % band, and says why. It first quit ngspice there,
which voided the whole run, and also on an edge whose only sample outside
the band was the edge itself; both cases now end normally, with known-answer
tests of the deck.

Each guard was shown at tt with a temporary copy of its deck, on the
schematic core of the first degenerated cut (note 13). With the reference source at zero the noise and supply benches stopped
at 0.152 uA and gave no value. With ``code2`` held low the power-up bench
stopped at 20.04 uA, and with every code bit held high the code-step bench
stopped on its up edge. The sink passes every guard at the four locked
corners with its power-up current at 40.04 uA to 40.11 uA and a late drift
under 2e-5 % (CI run, extracted cells). The planted code-inversion fault
fails the ``noise_iout``, ``supply_iout`` and ``powerup_iout`` rows at every
corner (note 16). The power-up and late-reference benches also computed
their late drift before the current check, so a sink carrying exactly 0 A
stopped ngspice on a division by zero. Both now take the drift only from a
live sink, and a deck test with a sink of 0 A holds it.

Note that ngspice reads ``<`` inside a ``let`` of a control block as input
redirection, so the vector is never made and the run is void. The benches use
``lt`` and ``gt`` there.

13. Degenerated units for the 1 kHz noise
=========================================

The 1 kHz row was missed by the sink of note 2, because Rf's thermal noise on
G reached the output through the array's full transconductance. Each matched
unit (M1's four, M2 and the eight array units) now has res_high_po_0p69 under
its source, so its transconductance becomes gm / (1 + gm Rs) and the noise on
G, Y and the units' own gates reaches the output reduced by that factor. The
bias feeder carries four unit resistors in series at a quarter of the current,
and the wide-swing diode one, so CG rises with the unit sources.

Each unit is two fingers, and each finger has its own resistor in its own
column, so the resistors share the units' common centroid. One resistor under
a unit of two fingers would sit on one side of it. The 0.69 um bar was taken
over the 0.35 um bar, which read 1.02 % of ratio mismatch against 0.57 % at
the same resistance in the review's trial. Y and X rise by the resistor drop,
and a wider LVT M3 gains only 73 mV of room at ``iref`` a decade of width, so
M3 is a native nfet_03v3_nvt with its body on ``vss``. A native M3 keeps the
array on with no reference when hot if it is wide, so it is sized from that
case, which has its own row (``noref``, at most 1 % of full scale). Cf grew
by 1.7 in area (tiles of 58.7 um) rather than Rf, because the worst 1 kHz case
sits at ss, 1.62 V, 125 C, low R/C, where the filter pole is near 1 kHz and a
larger Rf adds noise about as fast as it filters it.

The first degenerated cut used fingers of w = 6 um, l = 8 um over 41.6 kOhm
(l = 86.2 um) and M3 of w = 4 um. It met every binding row and the 1 kHz row
on the schematic (29.70 pA/rtHz at ff_hot, per corner, schematic), but lost
the 0.35 V headroom row at ff_hot (1.12 %). Note 15 gives the attempts on that
row. The sink now uses fingers of w = 8 um, l = 6 um over 55.4 kOhm
(l = 112 um, the kit's model card at 27 C), the feeder at w = 4 um,
l = 6 um over two such resistors in series, the wide-swing diode over two in
parallel (note 18), and M3 at w = 2.5 um, l = 0.9 um.

The per-block shares of the noise at tt are given in the table below, in
pA/rtHz (``make shares``, schematic core).

=============================== ======== ========
Block                           1 kHz    100 kHz
=============================== ======== ========
Total                           22.37    2.252
Filter (Rf)                     21.27    0.235
Array units                     5.66     1.570
Array source resistors          1.55     1.547
Reference leg                   3.26     0.035
Bias branch and its resistors   1.46     0.391
M1 and M2 source resistors      0.93     0.036
=============================== ======== ========

The filter still sets the 1 kHz figure, now reduced by the degeneration, and
the 100 kHz figure is near the resistors' own floor. The 1 kHz figure is worst
at ff_hot (27.6 pA/rtHz, CI run, extracted cells), and the extracted cells
read 0.56 to 0.84 pA/rtHz under the schematic at every corner.

14. Core drawn again
====================

The core was drawn again for the degenerated units. Each finger's resistor is
five straight bars of 22.4 um in series, joined at their ends by met1 in the
finger's own column, and five shorted dummy bars close each end of each
resistor row. netgen merges the bars into one resistor of l = 112 um, and LVS
matched 98 devices and 11 ports. M3 is drawn like M4 (diffusion, poly, nsdm,
lvtn, hvi and lvid), with no deep n-well. A substrate strip on ``vss`` runs
between each unit row and its resistors, so every device lies within Magic's
15 um of a tap.

Cc's four tiles now lie in a row below the guard ring, beside the matched
rows, because the first drawn core had them over the rows with a gap over
one column of M1 (R15). A ``vss`` plate on met3 covers every matched row, and
the gate tracks run the full row length. Measured from the GDS by a short klayout.db script outside the project, every group
(M1, M2, U0, U1, U2 and U3, U4 to U7) has 10.0 % of its gate area under met2
and 100 % under met3, and none under li1, met1, met4 or a MIM tile. The first
core had 89.2 % of M1's gate area under MIM against 93.1 % of the array's,
and 5.9 % of U4 to U7 under met2 against 7.5 % elsewhere, because the gate
tracks stopped short of column 6.

The 0.35 pF from ``x`` to ``vss`` in the first core's extraction (note 8) came
from the met4 strips over Cc's tiles. Magic counts met4 over a tile as
coupling to the bottom plate, although the tile's own top plate lies between
them. A single tile read 80.9 fF with those strips and 103 fF with a full met4
plate. Each tile is now reached by one narrow met4 bar over one row of via3,
and ``x`` has 34.1 fF to ``vss`` in the extraction.

No nwell, diff, tap, poly, li1 or met1 lies under or across a MIM tile
(the kit's rule capm.10). Neither deck that signoff runs has that rule, so
``layout/capm_check.py`` checks it in ``make test`` in the form of the kit's
full KLayout deck, where any edge of those layers inside a tile fails, and
also flags a shape that covers a whole tile. On the first core it found every
layer class that the review had found. The redrawn core has none.

The core is 23,980 um2, 3.4 times the first core's 6,966 um2, because of the
two resistor rows and the row of Cc's tiles. Each finger's resistor chain
meets the guard ring within about 5 um of a via stack to the met3 plate, near
1 Ohm, which moves a finger's current by under 0.01 % against its 55.4 kOhm
(by hand, not simulated). The source straps of note 9 are gone.

15. Headroom from 0.35 V lost when hot
======================================

Each degenerated unit needs I x Rs + V_dsat, so the array drain V_DA rose to
0.39 V at ff_hot in the first degenerated cut, and the output cascode fell
into its linear region with a 0.35 V output. That cut read 1.12 % on the
0.35 V stretch row at ff_hot against 1 %, while the 0.45 V row held at 0.16 %
(per corner, schematic core). Four attempts were made on the schematic core,
each changing every matched finger alike, in a copy of the project. The table
below gives the worst figure of the four locked corners for each.

========================================== ============= ============ ==============================
Attempt                                    headroom_035  noise_1k     Verdict
                                           (%)           (pA/rtHz)
========================================== ============= ============ ==============================
First cut, fingers w = 6, l = 8, 86.2 um   1.121         29.70        0.35 V row missed at ff_hot
Fingers w = 8, l = 6, same resistor        0.531         33.07        1 kHz row missed
Fingers w = 9.8, l = 4.9, same resistor    0.422         34.79        1 kHz row missed, ``noref``
                                                                      at 0.991 %
Cascodes w = 16, nf = 4, same fingers      0.924         29.92        every row met, 1 kHz margin
                                                                      0.3 %
Fingers w = 8, l = 6, resistor 112 um      0.757         28.35        every row met, ``noref``
                                                                      1.07 % at sf, 1.62 V, 125 C
========================================== ============= ============ ==============================

A larger W/L lowers V_dsat but raises the degenerated transconductance, and
with it Rf's noise at the output, so the resistor was lengthened in step with
the unit's 1/gm in the last attempt. That attempt met every row with margin
and improved the 100 kHz noise, the mismatch and the loop margin, but the
wider unit also let more of M3's hot leakage into Y reach the output with no
reference (1.07 % at sf, 1.62 V, 125 C). M3 narrowed from w = 4 um to 2.5 um
brought that case back to 0.94 % at 0.435 V of room at ss_cold (schematic),
and the sink now uses that combination. On the extracted core the 0.35 V row
reads 0.81 % at ff_hot. No attempt holds it at the hot crossings with high
resistors or the ss process (1.43 % to 1.54 % at ff, 1.98 V, 125 C, high R/C
and ss, 1.62 V, 125 C, schematic), which no row judges; note 10 gives the
extracted figures there.

16. Planted faults after the degeneration
=========================================

Cf entered ten times too small reads 2.7 to 3.7 pA/rtHz at 100 kHz on the
degenerated sink (the fault's run in ``signoff run``, extracted core), under
the 6 pA/rtHz limit, so neither the transistors' nor the model's 100 kHz row
catches it any longer. The same run reads 42 to 54 pA/rtHz at 1 kHz. The specification's 1 kHz row is a stretch row, and signoff's fault
check judged nothing on it, so the project holds the same limit in two own
rows, ``noise_1k_own`` on the transistors and ``model_in_1k`` on the model,
which catch it.

The code bits inverted (the transmission gates' drives swapped in the array
and in the layout script alike) leave one unit on at code 7. The noise,
supply and power-up benches then stop with a reason at 5.0 uA at every
corner, and their rows give no value. signoff 1.6c reports such an entry as
"no item went from pass to fail", because it counts a row without a value as
a crash. The three entries stay in and stand open on the pending list, and a
fourth entry runs ``make alive`` on the patched copy, which must fail and
print the benches' own reason.

The benches were then changed so that a dead sink ends the run normally. Each
prints the current that it checks before any other figure (``iout_ua`` in
noise and supply, ``ifinal_ua`` in powerup) and stops there unless it lies
within 2 % of 40 uA. Own rows ``noise_iout``, ``supply_iout`` and
``powerup_iout`` hold those currents to 39.2 uA to 40.8 uA, and the three
code-inversion entries aim at them. On the patched copy at tt (schematic bias
and filter, patched and rebuilt core) each bench printed 5.01 uA and its
current row failed, while the density, supply and settling rows gave no
value. ``make alive`` and its entry were removed.

17. The sink left on by the hot native M3
=========================================

With ``iref`` held at ``vss`` the native M3 still conducts when hot, because
its threshold is below zero, and holds Y near 0.28 V, where the array
conducts. With ``out`` at 1.6 V the output read 221 nA at code 7 at ff_hot
and 342 nA at sf, 1.98 V, 125 C, and with no reference source the
no-reference row read 1.037 % at that crossing, against the 10 nA and 1 %
of the ``leakage`` and ``noref`` rows. Each attempt below was run in a patched copy of the project on
the schematic cells (``signoff sim benches/crossings.toml`` with the leakage,
no-reference and full-scale benches and ``--schematic``). The leak columns
are the code-7 current at ff_hot and at sf, 1.98 V, 125 C; the room is
``vdd`` less ``iref`` at ss_cold.

====================================== ========== ========== ======== =================================
Attempt                                Leak       Leak       Room at  Verdict
                                       ff_hot     sf, 1.98 V ss_cold
                                       (nA)       (nA)       (V)
====================================== ========== ========== ======== =================================
None, the sink as it stood             220.7      342.0      0.435    both rows missed hot
Bleed from Y to ``vss``, 500 kOhm      38.3       72.1       0.415    leak missed
Bleed from Y to ``vss``, 200 kOhm      22.2       40.3       0.391    leak missed
Bleed from Y to ``vss``, 100 kOhm      14.7       25.5       0.358    leak missed; 7.5 uA more in M3
Two M3 in series, l = 0.9 um each      112.7      175.5      0.362    leak missed
Clamp on Y, inverter from X            4.0        5.0        0.435    chatters with no reference
Clamp on G, inverter from X            3.4        3.7        0.435    chosen
====================================== ========== ========== ======== =================================

A longer M3 cannot be entered as such: the kit's native model is binned only
up to l = 0.908 um, and l = 2 um stopped ngspice with no valid model, so two
devices in series stood in for one of 1.8 um. A bleed costs its current in M3
in normal use, and the room at ``iref`` with it, long before the leak comes
down: by estimate from the slopes at 125 C, M3's leak grows about tenfold
for each 0.1 V that Y falls, so Y must fall by some 0.15 V for the array to
fall twentyfold.

The clamp on Y, an nfet from Y to ``vss`` driven through an inverter from X,
brought the leak to 5 nA, but it lies inside the Wilson loop. With no
reference X sits at the inverter's threshold, and the loop then ran as a
relaxation oscillator: at tt the output moved between 0 and 77 nA with a
period near 50 us, K swung from 0.06 V to 1.6 V and Y from 0.17 V to 0.47 V
while X moved by 30 mV, and the no-reference bench stopped on its drift check
(0.205 % of full scale over the last 1 ms). Four further sizings (clamp
w = 0.42 um, l = 4 um; a 20 kOhm resistor in series with the clamp; the
inverter's threshold lowered with an LVT or a wider pull-down and a weaker
pull-up) each chattered at two to five of the ten corners tried.

The sink therefore clamps G, after the filter, in a cell of its own
(``tusmi_clamp``): the same inverter from X drives an nfet from G to ``vss``.
G lies outside the loop, which sees only the clamp's pull through Rf's
5 MOhm, under 0.1 uA, so nothing can chatter. With X at ``vss`` the clamp
holds G within a few millivolts of ``vss`` and the array's own leak remains.
The attempts above used pull-up pfets of 0.42 um; the cell's are 0.5 um
wide, because at 0.42 um and l = 20 um the kit's ss card has a negative Pclm,
which ngspice rejects unless its model check is off, as it is in signoff's
runs. The figures below are the cell's as built.

The clamp bench sweeps X with the clamp alone (``make clamp`` at the four
locked corners, ``make crossings`` at the sixteen others). The inverter's
threshold, X where K crosses half the supply, lies at 0.39 V to 0.60 V, the
lowest at sf, 1.62 V, 125 C and the highest at ss, 1.98 V, -40 C. In use X is
at least 0.78 V (``vdd`` less the largest room at ``iref``, 1.200 V at sf,
1.98 V, 125 C, extracted core), and with X at 0.77 V the inverter draws at
most 75 nA and the clamp passes at most 14.0 pA at ff_hot (clamp run) and
20.6 pA at the crossings. Through Rf that lowers G by about 70 uV at ff_hot
and full scale by about 0.03 % (by hand, with the CI run's Rf and gmu). With X at ``vss`` the clamp sinks
6.3 uA to 22 uA from G held at 0.75 V, where Y can push at most 0.1 uA
through Rf.

The CI run (extracted core, four locked corners) reads at most 5.40 nA on
the leakage row (ff_hot), 0.032 % on the no-reference row, 2.44 ms of
power-up at ss_cold, at least 83.4 deg of loop margin, and 0.142 % at most
on ``startup_late``, where the reference arrives 1 ms after the supply. Note
10 gives the crossings: 6.06 nA and 0.273 % at worst, the latter at fs,
1.62 V, -40 C, where X with no reference sits near the inverter's threshold
and the clamp holds G in part. The no-reference and start-up benches'
drift over their last 1 ms stayed under 1.3e-6 % and 0.0077 % at every
corner, so the clamp did not chatter with the loop. The leakage bench also
reads the current into ``out`` with ``vdd`` at 0 V: 49.1 mA to 65.1 mA at
1.6 V, through the junctions of the transmission gates' pfets by the
review's reading, and at most 194 nA at 0.3 V at the locked corners (207 nA
at the crossings), which the datasheet's absolute maximum ratings use.

The measurement code of the leakage, start-up and clamp benches has
known-answer tests (``tests/test_decks.py``, in ``make unittests``): each runs
the bench's own deck with its cell replaced by a small subcircuit of known
currents from ``tests/cases``, including a dead sink, a moving current and a
clamp that never switches, which must give no figure or fail.

18. The macro drawn
===================

The bias branch, the filter and the clamp were drawn as cells of their own
(``layout/tusmi_bias.py``, ``layout/tusmi_filter.py``,
``layout/tusmi_clamp.py``), every port of the core was brought to its edge as
a met2 or met3 pin, and ``layout/tusmi.py`` assembles the four into the macro
``tusmi`` from the top schematic and the cells' pin labels. The failures met
on the way are listed below, each with its fix.

- The first macro failed LVS with the clamp's whole ``vdd`` net, its n-well,
  its pfets' bodies and XKP2's source, as a net of its own
  (``well@(16.625,201.295)``). The clamp's ``vdd`` pin is reached by a met4
  route around the bias branch, which ended under the met5 ``vdd`` strip
  without a via4. The clamp's own configuration had matched, because there
  that net is the cell's ``vdd`` port. A via4 now joins the route to the
  strip.
- The abstract's pin check found ``iref`` short of the macro's top edge. Its
  channel track ended at the edge, and the wire's half width past that end
  moved the macro's boundary 0.4 um up. The track now stops half a wire short
  of the edge, so its pin lies on the boundary.
- The bias branch's margins, moved into the margins bench, first stopped
  ngspice in a comparison loop that named the margin vectors in braces. Plain
  ``if`` statements now take the least of the four.
- netgen adds the widths of parallel resistors with their length held, so the
  two strings of five bars under the bias branch's diode are written in the
  schematic as two l = 112 um resistors in parallel, and the feeder's ten bars
  as two l = 112 um resistors in series. Both matched at the first LVS.

The bias branch's resistors are drawn as the same 22.4 um bars as the units',
so CG follows the drawn unit sources, every bar's head included: 114.0 kOhm
under the feeder and 28.5 kOhm under the diode by the kit's model card,
against 57.0 kOhm for a unit finger. The filter's Rf is 30 bars of
178.335 um, whose heads make it 5.352 MOhm at tt against 5.328 MOhm for the
schematic's five merged resistors (model bench of the CI run, and the same
bench with ``--schematic``).

The sink's configuration lists the four cells with their layouts, so every
row simulates their extractions, and the benches include
``benches/tusmi_wired.spice``, a copy of the top level that adds the wiring
between the cells as capacitors. ``make wires`` gives those values as the
macro's extraction less each cell's own (``layout/wire_loads.py``): 37.3 fF
on ``iref``, 24.0 fF on ``y``, 98.9 fF on ``g`` and 8.4 fF on ``cg``. The top
schematic ``cells/tusmi.spice`` holds no loads, so that LVS of the macro
reads it as drawn. The four capacitors stand once, in the subcircuit
``tusmi_wiring`` of the wired copy, which the loop bench and the model's
array and gate-line block benches also place where they rebuild the top
level, and a unit test checks that no bench carries loads of its own. The macro's own configuration simulates
the whole macro's extraction and read 2.21, 1.92, 2.61 and 2.21 pA/rtHz at
100 kHz at tt, ss_cold, ff_hot and ss_cold_lowrc in the CI run, the same as
the sink's configuration to within 0.001 pA/rtHz.

The model bench's block benches simulate the netlists that signoff passes
them in ``$SIGNOFF_NETLIST``, which in the sink's configuration are the four
extracted cells. The whole-sink and code-step benches include the wired top
level, and the array and gate-line benches place the cells themselves with
``tusmi_wiring``. Its bare filter, ``XRF`` in the gate-line bench, is the
extracted filter, so the fitted Rf is the drawn one.

The bias branch's saturation margins named devices and inner nets of the
bias branch from the full-scale bench, which ngspice cannot find once the
branch is extracted, so they moved to the margins bench, which runs on the
schematic (``make margins``). The full-scale bench keeps the room at
``iref``, a net of the top level.


19. Characterization of the drawn macro
=======================================

``make characterize`` ran the characterization benches on the four extracted
cells joined through the wired top level, at the four locked corners, with
the drift bench at tt alone. Every bench ended normally at every corner. The
worst figure of each is given in the table below, and the datasheet gives
the full tables (sections 4.4 to 4.11).

====================================== ============================= ===============
Figure                                 Worst                         Corner
====================================== ============================= ===============
Supply current                         12.47 uA                      ff_hot
Supply rejection, 100 kHz              153 nA/V                      ss_cold_lowrc
Supply rejection, 1 MHz                1316 nA/V                     ss_cold
Output impedance, 100 kHz              3.41 MOhm                     ff_hot
``out`` capacitance, code 7            467 fF                        ff_hot
Full-scale drift, -40 C to 125 C       2.2 ppm/K                     tt
Error at any code against ideal        0.264 %                       ff_hot
Full-scale ratio, 10 uA to 30 uA       within 0.04 % of 2            every corner
Room at ``iref``, 30 uA                0.261 V                       ss_cold
Noise, 10 Hz to 100 kHz                1.92 nA rms                   ff_hot
====================================== ============================= ===============

The room at ``iref`` falls under the 0.35 V budget at 25 uA and 30 uA at
ss_cold (0.342 V and 0.261 V) and at 30 uA at ss_cold_lowrc (0.342 V). The
budget is set for the 20 uA reference, so no cell was changed, and the
datasheet states the room at each reference current. The start-up rows of a
1 ms supply ramp and a 10 us dip to 1.2 V were met at every corner with room
to spare (CI run, datasheet section 4.5). The dip drives the current down to
21.75 uA at ss_cold, and the sink is back within 0.0025 % 3 ms later.

The failures met on the way are listed below, each with its fix.

- Without mismatch every unit is the same, so the codes bench read end-point
  INL and DNL near 1e-11 LSB, the solver's own noise. The same bench runs
  again at tt with 50 fixed-seed mismatch samples, which gives them a
  spread (datasheet section 4.9).
- ngspice spreads an ``ac dec`` sweep so that it ends exactly on its stop
  frequency, so a decade is a sweep point only where the span is a whole
  number of decades, and a ``meas ... at=`` on the last point failed. The
  supply rejection and impedance benches sweep whole decades and read each
  figure at its own point, and stop where a point is missing.
- The power-up and late-reference benches divided their late drift by the
  final current before the current check, so a sink carrying exactly 0 A
  stopped ngspice instead of failing its current row (note 12).
- The code-step bench quit ngspice on an edge after which no sample left
  the 1 % band, which voided the whole run (note 12).
- xschem wrote an empty ``.subckt tusmi`` for the symbol's test schematic,
  because no schematic stands behind the symbol, until the symbol was marked
  ``spice_primitive``. Plain labels on the test schematic's nets made xschem
  exit with status 10 on undriven nets, so it uses pins.
- Two planted faults stopped applying once comments of the cells they patch
  were restated, because a patch carries the lines around its change. The
  patches were written again with the new comments.

The no-reference bench now also prints V_X and the share of full scale that
the 20 MOhm shunt alone would give through the mirror, 2 (VDD - V_X) /
20 MOhm, so the clamp's effect is read from the same run (datasheet section
4.5).

20. The second range
====================

A ``range`` pin halves every unit's current. An nfet switch lies between each
finger's source resistor and ``vss``, and with ``range`` high the switch of
one finger of every array unit opens. The other eighteen switches, under M1's
eight fingers, M2's two and each unit's other finger, are held on, so every
conducting finger sees the same series resistance. The budgets of the change
and the runs that show them are given below.

=============================================== ============================== ===================================
Quantity                                        Budget                         Figure
=============================================== ============================== ===================================
Closed switch resistance, ss_cold               270 Ohm at most                92.6 Ohm (93 Ohm to 115 Ohm over
                                                                               the four corners, margins run)
Leakage of the eight stopped fingers, ff_hot    20 nA at most                  0.26 nA (margins run, ``range``
                                                                               high)
Full scale with ``range`` low                   within 0.05 % of the sink      0.198, 0.098, 0.264, 0.114 %,
                                                before the switches            against 0.198, 0.098, 0.264,
                                                                               0.114 % before (CI runs)
``noise_100k`` with ``range`` high              near 1.6 pA/rtHz               1.37 to 1.86 pA/rtHz (CI run)
``noise_1k`` with ``range`` high                near half the ``range`` low    8.9 to 14.1 pA/rtHz, 0.51 to 0.53 of
                                                                               the ``range`` low figure (CI run)
                                                figure
Ratio mismatch with ``range`` high, 3 sigma     1.5 %                          0.40 % about a mean of 0.09 %
                                                                               (CI run, 50 samples, tt)
=============================================== ============================== ===================================

The margins run is ``make margins`` on the schematic cells, which runs
``benches/margins.sp`` with ``range`` low and high, because the switches'
currents need each device's own figures, which extraction renumbers. The
stopped fingers' leakage is the sum of their switches' drain currents, and
it stays far under the budget because a stopped finger's source rises until
the unit itself is off. The full scale figures are the CI run's extracted
cells, to three decimals as the earlier CI run gave them.

The failures met on the way are listed below, each with its fix.

- The first switches were 4 um wide, the width that the budget asks for.
  Their gates sit on ``vdd``, so ripple on ``vdd`` moves their resistance,
  and above the filter's corner G no longer follows Y, so the array's
  current moves while M1's is corrected by the loop. The supply rejection
  at 10 kHz rose from 37.3 nA/V to 81.6 nA/V at tt (psrr bench, schematic
  cells, one corner). At 8 um it reads 54.9 nA/V (characterization run,
  extracted cells), and the switch is as wide as the unit finger, so it
  fits the column. The stopped fingers' leakage at ff_hot read 0.26 nA with
  the wider switches against 2.4 nA with the first ones (margins runs).
- In the low range the array's cascodes carry half their current, so V_DA
  stands 24 mV to 39 mV above M1's replica drain V_Z (margins run), against
  a few mV with ``range`` low. The units' output conductance turns this into
  0.1 % more current, and the low range's full scale reads 0.207 % to
  0.378 % high (CI run). The replicas are matched to the range low, where the
  specification's rows stand, so no cell was changed.
- The two units of bit 1 (U2 at column -3 of the upper row and 3 of the
  lower, U3 the mirror image) cannot keep their centroid at the core's centre
  with one finger each stopped. With one stopped finger in each row, as for
  every group, the two fingers left in use stand at column 3, 27 um right of
  the centre. The four units of bit 2 keep their centroid at the centre.
  ``ratio_mismatch_low`` (random mismatch only) does not see a gradient, and
  a linear gradient of 0.1 %/100 um would move bit 1's current by about
  0.03 % in the low range.
- With ``range`` high the output noise above 1 MHz rises, 8.4 pA/rtHz at
  10 MHz at tt against 3.9 pA/rtHz with ``range`` low, and the noise from
  10 Hz to 10 MHz reads 16.5 to 20.9 nA rms against 10.0 to 11.3 nA rms
  (noisesweep bench, characterization run). Below 100 kHz it falls as
  planned. The cause above 1 MHz was not isolated, no row stands there, and
  the datasheet states it (section 4.11).
- The range driver's two inverters leak 0.37 uA at ff_hot, as each code
  bit's pair does, and the supply current there rose from 12.47 uA to
  12.85 uA (margins and characterization runs). The second inverter's
  output ``pr`` drives no gate, because an nfet switch needs only ``nr``. It
  is kept so that ``range`` has the same driver as a code bit, and its off
  pfet is one of the two devices that make that leakage.
- A deck that read the range in its control block as ``range`` read the
  voltage of the net ``range`` instead, because a node's voltage shadows a
  ``.csparam`` vector of the same name once an analysis has run. The decks
  name the vector ``range_param`` or take the range's full scale as
  ``.csparam fullscale_ua``, and a deck test runs each guarded bench on a
  20 uA stand-in sink in both ranges.
- The start-up benches took the reference from a pfet mirror (w = 20 um,
  l = 2 um), as the TUSMI design review proposed (R25), instead of the ideal
  source that lifted X to 4.2 V. Its output device has only the room at
  ``iref`` (0.43 V at ss_cold) across it, against its diode's V_SG, so it
  gave 1.5 % less than its 20 uA and the sink's final current read 39.45 uA
  at ss_cold, 0.25 uA above the current rows' limit. A mirror of
  w = 160 um, l = 4 um has a lower V_dsat and more output resistance, and the
  sink reads 39.72 uA there (CI run). X's highest value in these benches is
  1.19 V at ss_cold, under ``vdd`` + 0.3 V, and a bench prints no figure
  where X rises higher.

