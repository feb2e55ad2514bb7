.. ----------------------------------------------------------------------------
.. datasheet.rst    TUSMI programmable low-noise bias-current sink datasheet
.. ----------------------------------------------------------------------------

=========================
TUSMI datasheet
=========================

1. Description
==============

TUSMI is a programmable low-noise bias-current sink for SKY130 at 1.8 V, made
to be the shared bias source of sensor front ends. It sinks 5 uA x (code + 1)
into its ``out`` pin, from 5 uA at code 0 to 40 uA at code 7, set by a 3-bit
code and a 20 uA reference current. It is an improved Wilson mirror whose
output is taken from an array of unit transistors behind a gate-line filter.

The reference current enters ``iref``, which is node X of the Wilson loop. It
flows through the added diode M4, four replica cascodes and the reference
transistor M1, which is four units wide. The feedback transistor M3 has its
gate on X and its drain on ``vdd``. It drives the master diode M2 and sets
the gate line Y, which also holds M1's gates, so the loop settles where M1
carries the reference and each of its units carries 5 uA. A filter of Rf
(res_high_po) and Cf (cap_mim_m3_1) outside the loop passes Y to the array
gate line G. Eight units of M1's size mirror G at 5 uA each, every one with an
LVT cascode and a transmission gate in its drain path. One unit is always on,
and groups of 1, 2 and 4 units follow ``code0``, ``code1`` and ``code2``. A
wide-swing bias branch fed from Y sets the cascode gates CG of the array and
of the replica cascodes.

The main figures are given below. The measured ones come from the CI run on
the extracted core at the four locked corners (section 4).

================================== ======================================
Figure                             Value
================================== ======================================
Output current                     5 uA x (code + 1), 5 uA to 40 uA
Reference current                  20 uA
Output noise at 100 kHz, code 7    4.78 pA/rtHz to 5.05 pA/rtHz
Full-scale error, code 7           0.036 % to 0.286 %
Output range within 1 %            0.45 V to 1.6 V
Supply                             1.62 V to 1.98 V
Supply current, tt                 10.9 uA
Temperature                        -40 C to 125 C
Core area (drawn core only)        6,966 um2
================================== ======================================

The signal path is shown below.

::

    iref ──► X ──(x, xg)──► M3 gate          M3 source ──► Y ──► Rf ──► G ──► 8 unit gates
             │  Cc                                         │             Cf
             M4 (added diode)                              ├──► M1 gates, M2 diode
             │                                             └──► bias feeder ──► wide-swing stack ──► CG
             4 cascodes (gate CG)                                                                  │
             │                                      array cascodes (gate CG) ◄─────────────────────┘
             M1, 4 units (gate Y)                   transmission gates (code0..2) ──► out
             │
             vss

The sink is built from the hand-written SPICE cells below.

================ ===========================================================
Cell             Contents
================ ===========================================================
``tusmi``        Top level: core, bias branch and filter, closes the loop
``tusmi_core``   Reference leg, master and array, drawn as one core
``tusmi_refleg`` M4, four replica cascodes, M1 (four units), Cc
``tusmi_master`` M3 (drain on ``vdd``) and the master diode M2
``tusmi_bias``   Feeder on Y, 1:4 pfet mirror, wide-swing LVT diode
``tusmi_filter`` Rf of 5 MOhm and Cf of 36 pF, from Y to G
``tusmi_array``  Eight units with cascodes, transmission gates, bit drivers
================ ===========================================================

2. Ports
========

The top cell ``tusmi`` has the ports below, in netlist order.

========= ========= ========================================= ===========================
Port      Direction Description                               Range
========= ========= ========================================= ===========================
``iref``  input     Reference current into the pin (node X)   20 uA, see section 7
``out``   output    Sink current, 5 uA x (code + 1)           0.45 V to 1.6 V
``code0`` input     Code bit 0, switches 1 unit               ``vss`` or ``vdd`` (CMOS)
``code1`` input     Code bit 1, switches 2 units              ``vss`` or ``vdd`` (CMOS)
``code2`` input     Code bit 2, switches 4 units              ``vss`` or ``vdd`` (CMOS)
``vdd``   supply    Supply                                    1.62 V to 1.98 V
``vss``   ground    Ground and substrate                      0 V
========= ========= ========================================= ===========================

Each code pin drives one inverter in the array, whose output and a second
inverter drive the group's transmission gates. The sink holds no code of its
own, so the code must be held on the pins by the chip's own register.

3. Operating conditions
=======================

The sink is specified, and was simulated, under the conditions below.

=============================== ======= ======= ======= ====== ==========================================
Parameter                       Min     Typ     Max     Unit   Note
=============================== ======= ======= ======= ====== ==========================================
Supply ``vdd``                  1.62    1.8     1.98    V
Temperature                     -40     27      125     C
Output voltage ``out``          0.45    1.0     1.6     V      Down to 0.35 V as a stretch row, met
Reference current                       20              uA     Into ``iref``, sourced from ``vdd``
Reference source impedance              20              MOhm   In parallel with the reference, with its noise
Room at ``iref`` below ``vdd``  0.369                   V      At ss_cold, fullscale run, section 7
Code input, low                         0               V      ``vss``
Code input, high                        ``vdd``         V      Driven through 1 kOhm with 1 ns edges in the testbenches
=============================== ======= ======= ======= ====== ==========================================

4. Electrical characteristics
=============================

4.1 Corners
-----------

Every figure is given at the four locked corners below. Resistors and
capacitors (R/C) take the kit's high or low corner where one is named.

================ ======= ======== ============ ==========
Corner           Process Supply   Temperature  R/C
================ ======= ======== ============ ==========
tt               tt      1.8 V    27 C         typical
ss_cold          ss      1.62 V   -40 C        high
ff_hot           ff      1.98 V   125 C        low
ss_cold_lowrc    ss      1.62 V   -40 C        low
================ ======= ======== ============ ==========

The slow cold corner at low supply sets the headroom and the reference's
compliance. The fast hot corner at high supply sets the noise and the
filter's lowest R and C. The slow cold corner with low R/C sets the Wilson
loop's margin, because Cc is a MIM capacitor while the loop's second pole is
on gate capacitance.

4.2 Runs
--------

The figures in this datasheet come from the runs below. Every run used
ngspice through signoff 1.6c on 2026-12-25. The core is extracted with
capacitance only. The bias branch and the filter are always schematic with
estimated wire loads.

================ ======================================================================== ==============
Run              Command                                                                  Core
================ ======================================================================== ==============
CI run           ``.ci/run`` (``make test``) on a clean clone of commit 7edae26           extracted
Fullscale run    ``signoff sim signoff/tusmi.toml fullscale --corner                      extracted
                 tt,ss_cold,ff_hot,ss_cold_lowrc --out build/ds_fullscale`` on 7edae26
Margins run      ``make margins``, four locked corners, CI run's cells                    schematic
Shares run       ``make shares``, four locked corners                                     schematic
Crossings run    ``make crossings``, fourteen corners between the locked ones, margins    extracted,
                 bench on the schematic core                                              margins
                                                                                          schematic
================ ======================================================================== ==============

4.3 Results
-----------

The table below gives every locked row at the four corners from the CI run,
on the extracted core with the bias branch and the filter schematic. The
Verdict column repeats the marks recorded with the CI run.

================== ====================== ======= ======= ======= ============= =============================
Row                Limit                  tt      ss_cold ff_hot  ss_cold_lowrc Verdict
================== ====================== ======= ======= ======= ============= =============================
``noise_100k``     <= 6 pA/rtHz           4.82    4.78    5.05    4.93          met, extracted
``headroom``       <= 1 %                 0.126   0.260   0.112   0.260         met, extracted
``fullscale``      -1.5 % to 1.5 %        0.189   0.036   0.286   0.036         met, extracted
``ratio_mismatch`` \|mean\| + 3 sigma     0.725                                 met, extracted, 50 samples
                   <= 4 %
``loop_pm``        >= 55 deg              74.6    75.7    73.0    71.7          met, extracted
``supply``         <= 30 uA               10.9                                  met, extracted
``function_tt``    <= 1.5 %               0.207                                 met, extracted
``function``       <= 1.5 %               0.207   0.069   0.302   0.040         met, extracted
``powerup``        <= 3 ms                1.46    1.78    1.17    1.08          met, extracted
``model_noise``    -1.5 dB to 1.5 dB                                            open, no model
``noise_1k``       <= 30 pA/rtHz          80.6    76.2    83.5    89.4          stretch, missed
``headroom_035``   <= 1 %                 0.184   0.260   0.360   0.260         stretch, met
================== ====================== ======= ======= ======= ============= =============================

.. FILL: model_noise figures

Each row is measured as given in the table below.

================== ==========================================================================
Row                Measurement
================== ==========================================================================
``noise_100k``     Output current noise at 100 kHz, code 7, ``out`` at 1.0 V, from ``.noise``
``headroom``       Largest change of the output current from its 1.0 V value, ``out`` swept
                   from 0.45 V to 1.6 V, worst of codes 0 to 7
``fullscale``      Error of the code 7 current against 40 uA, ``out`` at 1.0 V
``ratio_mismatch`` Code 7 current over the current into ``iref``, against 2, untrimmed,
                   fixed-seed mismatch run at tt
``loop_pm``        Wilson loop phase margin, loaded by the filtered gate line and every
                   array gate
``supply``         Supply current without the reference and output currents, code 7, tt
``function_tt``    Worst code current error against 5 uA x (code + 1), codes 0 to 7 and back,
                   1 ms a code, tt
``function``       The same at every corner
``powerup``        Time from the supply ramp until the code 7 current stays within 1 % of its
                   final value
``model_noise``    Verilog-A model against the transistors, output noise at 100 kHz, code 7
``noise_1k``       Output current noise at 1 kHz, code 7, ``out`` at 1.0 V (stretch)
``headroom_035``   As ``headroom``, with ``out`` swept from 0.35 V (stretch)
================== ==========================================================================

The crossings run held the full-scale, loop, headroom, noise and power-up rows
at all fourteen corners between the locked ones, on the extracted core. Its worst figures are given in the TUSMI
design notes, note 10.

5. Typical curves
=================

The typical curves of the sink are given below.

.. FILL: run that made the curves

.. figure:: tusmi_noise.png

   Output current noise from 10 Hz to 10 MHz at code 7, transistors and model.

.. figure:: tusmi_iv.png

   Output current against output voltage at every code.

.. figure:: tusmi_codestep.png

   Output current after a code step.

.. figure:: tusmi_powerup.png

   Output current at power-up.

.. figure:: tusmi_loop.png

   Wilson loop gain and phase with the loop broken between ``x`` and ``xg``.

6. Design
=========

The classic Wilson mirror has three transistors and takes its output from the
drain of the feedback device M3. Its output needs roughly Vov + Vth of
headroom, which is too much at 1.8 V. TUSMI keeps the Wilson loop to set the
gate voltage at which M1 carries the reference, and changes the rest as
described below.

6.1 Output array in place of M3's drain
---------------------------------------

M3's drain goes to ``vdd``, and the output is taken from eight unit copies of
M1 on the filtered gate line G. M2 and M3 only close the loop. Any load at
M3's drain, such as a pfet diode feeding the bias branch, would leave no room
for the master's leg at 1.62 V and -40 C, so M3 would leave saturation and
the full scale would collapse. The bias branch therefore has its own feeder on
Y (section 6.4). The array copies M1 rather than M2 because the loop forces
M1's current to equal the reference. The margins run gives M3 at least 847 mV and M2 at least
441 mV above V_dsat (schematic core).

6.2 Added diode M4
------------------

The added diode M4 sits at the top of the reference leg. It holds the
replica cascodes' drains near the array's mid-range output, so the replica
cascodes and the array's cascodes work at similar drain voltages. M4 is a
native nfet_03v3_nvt, because an LVT diode in its place left too little
voltage across the replica cascodes at ff_hot. At hot corners the native M4
runs in its linear region, since its threshold is below zero. This is
harmless, because the replica cascodes keep about 395 mV of margin there
(crossings run, margins bench on the schematic core).

6.3 Replica cascodes on M1
--------------------------

Four copies of the array's LVT cascode, gated by CG, sit between M1 and M4.
With M4 alone above M1, M1's drain would drift with temperature away from the
array drains, far enough to put M1 in its linear region at ff_hot. With the
replicas, M1's drain equals the array drains by construction. The margins run
gives V_Z - V_DA within 2.04 mV at every corner (schematic core, table in
section 6.10).

6.4 Wide-swing bias branch and LVT cascodes
-------------------------------------------

The cascode gates CG are set by a wide-swing branch, so each unit's drain
sits just above saturation and the output keeps its current down to 0.45 V.
The cascodes are nfet_01v8_lvt, whose low threshold leaves them saturated at
that output voltage. The branch is a feeder nfet of a quarter unit on Y, a
1:4 pfet mirror that makes one unit current, and a weak LVT diode that sets
CG. The feeder takes its gate from Y rather than G, so CG comes up with the
master and not a filter time constant later, and its small size keeps the
load on Y light. The fullscale run gives the branch at least 268 mV of
saturation margin (extracted core, ss_cold).

6.5 Gate-line RC filter outside the loop
----------------------------------------

Rf (five 1 MOhm pieces of res_high_po_0p35, 5 MOhm) and Cf (nine
cap_mim_m3_1 pieces, 36 pF) pass Y to G. With the unit gates, G sees 40 pF,
which puts the filter pole near 800 Hz. The filter keeps the noise of the
reference, the reference leg and the master off the array at 100 kHz. It sits
outside the Wilson loop, so the loop sees only Rf's end capacitance at Y and
not the filter pole. The filter's time constant is held by the power-up row,
which needs about 6.8 time constants within 3 ms at ss_cold. Rf's own noise
dominates at 1 kHz, which is why ``noise_1k`` is missed (section 11).

6.6 M3 in its own p-well, body on Y
-----------------------------------

M3 is an nfet_01v8_lvt in an isolated p-well with its body on Y and its drain
on ``vdd``. With its body on ``vss`` it would put X at 1.34 V to 1.45 V at
ss_cold against a 1.62 V supply (hand calculation, TUSMI design review,
finding 4), which leaves no room for a real reference source. With the body on its source, X sits 0.369 V below ``vdd`` at ss_cold
(section 7). M3 is wide (48 um at L = 0.5 um) for the same reason.

6.7 Compensation capacitor Cc on X
----------------------------------

X is the loop's high-impedance node, so Cc there sets the dominant pole. The
first cut's Cc, half the present value, missed the 55 deg limit at
ss_cold_lowrc, because a low MIM corner shrinks Cc while the second pole at Y
stays on gate capacitance. Cc is now four 35 um x 35 um pieces of
cap_mim_m3_1 (9.8 pF), and ``loop_pm`` reads at least 71.7 deg (CI run, extracted core). The loop
bench injects a voltage and a current at the break and combines them, because
a single voltage injection at M3's gate reads the margin high.

6.8 Transmission gates in the drain path
----------------------------------------

Each group is switched by a transmission gate between its cascode and
``out``, so every unit's gate stays on G at every code and no unit gate has to
be charged through Rf when its group turns on. The gate holds both an nfet and
a pfet because ``out`` reaches 1.6 V, where an nfet alone with its gate at
``vdd`` would lose its drive. The always-on unit has its own transmission
gate, held on, so every unit sees the same series drop. The switches use
L = 0.5 um to keep their off-state leakage low when hot.

6.9 Unit size
-------------

The units are W = 12 um, L = 8 um in two fingers. The long channel lowers the
flicker noise, and the large area lowers the mismatch. A smaller unit cannot
meet the 100 kHz noise and the saturation margin together, because the kit's
channel noise near this bias is about 4kT x 2.5 x gm and flicker noise is
worst when cold. Every unit is its own instance, so each draws its own
mismatch.

6.10 Operating point
--------------------

The operating point at code 7 with ``out`` at 1.0 V is given below. The
bias-branch margin comes from the fullscale run on the extracted core. The
other figures name devices and nets inside the core, so they come from the
margins run on the schematic core.

================================ ========== ======= ======= ======= =============
Figure                           Core       tt      ss_cold ff_hot  ss_cold_lowrc
================================ ========== ======= ======= ======= =============
Bias-branch margin (mV)          extracted  486     268     393     268
V_Z - V_DA (mV)                  schematic  -0.90   1.67    -2.04   1.67
Array drain V_DA (V)             schematic  0.231   0.182   0.291   0.182
M3 margin V_DS - V_dsat (mV)     schematic  1061    847     1277    847
M2 margin V_DS - V_dsat (mV)     schematic  538     615     441     615
================================ ========== ======= ======= ======= =============

6.11 What the sink does not do
------------------------------

The sink has no trimming, and the ratio error is untrimmed. It has no
power-down or enable pin, and code 0 still sinks 5 uA. It holds no code
register. It has no reference of its own and needs the 20 uA from outside. It
only sinks current, in one range of 5 uA to 40 uA.

7. Reference pin compliance
===========================

The reference source sits between ``vdd`` and ``iref`` and must keep its
current with only the room left above X. The table below gives that room at
code 7 with ``out`` at 1.0 V, from the fullscale run on the extracted core.
The CI run printed the same figures.

================ ==============================
Corner           Room at ``iref`` below ``vdd``
================ ==============================
tt               0.678 V
ss_cold          0.369 V
ff_hot           1.018 V
ss_cold_lowrc    0.369 V
================ ==============================

The room is smallest at the slow cold corners, where the supply is lowest and
M3's threshold is highest. The crossings run read 0.347 V at fs, 1.62 V,
-40 C with low R/C (extracted core). A simple pfet mirror fits in this room
as the reference source. A stacked pfet cascode does not fit at the slow cold
corners.

8. Code steps
=============

When a group turns on, its collapsed cascode drains are charged from ``out``,
and a smaller spike follows each turn-off. A unit that is switched off falls
into its linear region, which moves charge on G, and the current then settles
with the filter's time constant. The table below gives the glitch charge, the
peak current and the settling time to 1 % after a code step at each corner.

================ ====== =================== ========== =======================
Corner           Step   Glitch charge (pC)  Peak (uA)  Settling to 1 % (us)
================ ====== =================== ========== =======================
tt
ss_cold
ff_hot
ss_cold_lowrc
================ ====== =================== ========== =======================

.. FILL: code-step figures

9. Behavioural model
====================

A Verilog-A model of the sink (``model/tusmi.va``, compiled with OpenVAF)
stands in for the transistors in records too long for CI. It gives the output
current as I = Iu (1 + c0 + 2 c1 + 4 c2)(1 + go (V - 1.0)) k(V), where each c
is a smooth step of its code pin, go is the output conductance around 1.0 V
and k(V) is the headroom knee. Its noise is the array's white and flicker
noise plus the gate line's voltage noise through Rf and C_G, times the array's
gm. A command bench takes every parameter from transistor block benches at
each corner, and ``model_noise`` holds the model's 100 kHz noise to the
transistors' within 1.5 dB. The parameters at each corner are given below.

.. FILL: model parameters table

10. Layout
==========

The core (``tusmi_core``) is drawn by a klayout.db script and is shown below.
The bias branch and the filter are not drawn yet, so every layout figure is
of the core alone.

.. figure:: tusmi_core_layout.png

   The drawn core, which holds the reference leg, the master and the array.

The 13 matched units (M1's four, M2 and the eight array units) and their
cascodes stand in two mirrored rows of 15 columns, with shorted dummies at
both ends. Each unit has one finger in the upper row and one at the mirrored
column of the lower row, so M1, M2, the always-on unit and every binary group
share the centroid in the middle. M3 sits in its own p-well on the left with
M4 below it. The transmission gates and bit drivers are on the right, and
Cc's four MIM tiles lie over the core. The source straps are met1, fed from
each row's centre.

The figures of the drawn core from the CI run are given below.

=============================== ===================================
Figure                          Value
=============================== ===================================
Size                            153.8 um x 45.3 um, 6,966 um2
Wiring capacitance (extracted)  1,066 fF
DRC, KLayout deck and Magic     no violation
LVS, Magic and netgen           59 devices and 11 ports match
=============================== ===================================

Extraction is of capacitance only, so the strap resistance is never
simulated. A hand calculation gives at most 11.7 uV of source drop spread from
unit to unit, or 0.014 % of a unit's current (TUSMI design notes, note 9).

11. Sign-off and open items
===========================

Two configurations sign the sink off. ``signoff/tusmi.toml`` is of kind
models and holds every locked row of section 4, run on the extracted core
with the bias branch and the filter schematic. ``signoff/core.toml`` is of
kind analog and holds the core's DRC, LVS and extraction with one full-scale
row around the drawn core. In the CI run the core ended SIGNOFF PASS and the
sink SIGNOFF OPEN, because the model was not built yet.

Each configuration carries a planted fault. Swapping the bias branch's pfet
mirror widths is caught by ``headroom`` at every corner (4.2 % to 9.9 %, CI
run). Strapping the replica cascodes' gates to ``x`` in the layout script is
caught by LVS.

The open items are listed below.

- ``model_noise`` is open, because the Verilog-A model and its command bench
  are not built yet. The model fault, which must move a figure of the model,
  is not planted yet either.
- The curves of section 5, the code-step figures of section 8 and the model
  parameters of section 9 are not in this datasheet yet.
- The stretch row ``noise_1k`` is missed at every corner, worst 89.4 pA/rtHz
  at ss_cold_lowrc against 30 (CI run, extracted core). Rf's own noise gives
  78.3 pA/rtHz of it at tt (shares run, schematic core), and the power-up row
  holds the filter's time constant. By hand estimate, meeting the row needs
  Rf near 0.4 MOhm with near 480 pF on G, or a faster start-up path around
  Rf (TUSMI design notes, note 2). Neither has been tried. The row gates
  nothing.
- signoff 1.6c renames a probe of a net inside an extracted cell only when
  that cell is the deck's top instance, so a probe inside the core stops
  ngspice. V_Z - V_DA is therefore read on the schematic core by the margins
  run. The two operating points differ little, with a full-scale error of
  0.1884 % on the schematic core and 0.1886 % on the extracted core at tt
  (TUSMI design notes, note 7).
- Two budgets of the design have no testbench and were not measured: the
  off-state leakage into ``out`` and the transmission-gate drop at a 0.45 V
  output. No row judges either.
