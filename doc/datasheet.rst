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
transistor M1, which is four units wide. Every unit is two fingers, each with
its own res_high_po resistor under its source. The native feedback
transistor M3 has its
gate on X and its drain on ``vdd``. It drives the master diode M2 and sets
the gate line Y, which also holds M1's gates, so the loop settles where M1
carries the reference and each of its units carries 5 uA. A filter of Rf
(res_high_po) and Cf (cap_mim_m3_1) outside the loop passes Y to the array
gate line G. Eight units of M1's size mirror G at 5 uA each, every one with an
LVT cascode and a transmission gate in its drain path. One unit is always on,
and groups of 1, 2 and 4 units follow ``code0``, ``code1`` and ``code2``. A
wide-swing bias branch fed from Y sets the cascode gates CG of the array and
of the replica cascodes. While X is low, as when no reference flows, an
inverter from X drives a clamp that holds G at ``vss``, so the sink is off
without its reference even when hot, where the native M3 still conducts.

With ``range`` high every unit carries half its current, and the sink gives
2.5 uA x (code + 1), from 2.5 uA to 20 uA, from the same 20 uA reference.
Every finger of every matched unit has an nfet switch between its source
resistor and ``vss``. In the low range the switches of one finger of each
array unit open, and all the others, M1's and M2's included, are held on, so
every conducting finger sees the same series resistance (section 6.10).

The sink is a hard macro with its ports at the edge and an abstract for
placement (section 10). The main figures are given below. The measured ones
come from the CI run on the four extracted cells at the four locked corners
(section 4).

================================== ======================================
Figure                             Value
================================== ======================================
Output current, ``range`` low      5 uA x (code + 1), 5 uA to 40 uA
Output current, ``range`` high     2.5 uA x (code + 1), 2.5 uA to 20 uA
Reference current                  20 uA
Output noise at 100 kHz, code 7    1.92 pA/rtHz to 2.60 pA/rtHz
Same, ``range`` high               1.37 pA/rtHz to 1.86 pA/rtHz
Output noise at 1 kHz, code 7      16.9 pA/rtHz to 27.5 pA/rtHz
Full-scale error, code 7           0.098 % to 0.264 %
Same, ``range`` high               0.207 % to 0.378 %
Output range within 1 %            0.45 V to 1.6 V (0.35 V, locked corners)
Supply                             1.62 V to 1.98 V
Supply current, tt                 11.2 uA
Model against transistors, 100 kHz -0.008 dB to -0.0002 dB
Output with ``iref`` at ``vss``    5.40 nA at most, code 7, ``out`` at 1.6 V
Temperature                        -40 C to 125 C
Macro size                         232.8 um x 349.3 um, 81,329 um2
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
             │                                      unit sources ──► range switches ──► vss
             vss                                    X low ──► inverter ──► clamp on G to vss

The sink is built from the hand-written SPICE cells below.

================ ===========================================================
Cell             Contents
================ ===========================================================
``tusmi``        Top level: core, bias branch, filter and clamp, closes the loop
``tusmi_core``   Reference leg, master and array, drawn as one core
``tusmi_refleg`` M4, four replica cascodes, M1 (four units), its held-on switches, Cc
``tusmi_master`` Native M3 (drain on ``vdd``), the master diode M2 and its held-on switches
``tusmi_bias``   Feeder on Y, 1:4 pfet mirror, wide-swing LVT diode
``tusmi_filter`` Rf of 5 MOhm and Cf of 62 pF, from Y to G
``tusmi_clamp``  Inverter from X and an nfet that holds G at ``vss`` while X is low
``tusmi_array``  Eight units with cascodes, transmission gates, range switches, drivers
================ ===========================================================

2. Ports
========

The top cell ``tusmi`` has the ports below, in netlist order.

========= ========= ============================================== ===========================
Port      Direction Description                                    Range
========= ========= ============================================== ===========================
``iref``  input     Reference current into the pin (node X)        20 uA, see section 7
``out``   output    Sink current, 5 uA x (code + 1) / (1 + range)  0.45 V to 1.6 V
``code0`` input     Code bit 0, switches 1 unit                    ``vss`` or ``vdd`` (CMOS)
``code1`` input     Code bit 1, switches 2 units                   ``vss`` or ``vdd`` (CMOS)
``code2`` input     Code bit 2, switches 4 units                   ``vss`` or ``vdd`` (CMOS)
``range`` input     High halves every unit's current               ``vss`` or ``vdd`` (CMOS)
``vdd``   supply    Supply                                         1.62 V to 1.98 V
``vss``   ground    Ground and substrate                           0 V
========= ========= ============================================== ===========================

Each code pin drives one inverter in the array, whose output and a second
inverter drive the group's transmission gates. ``range`` drives the same
pair of inverters, and the first one's output holds the switches of the
stopped fingers. The sink holds no code or range of its own, so both must be
held on the pins by the chip's own register.

Every port of the macro touches its boundary, so a chip's router reaches it
from outside. The pins are given below in um from the macro's lower-left
corner, as the abstract ``tusmi.lef`` gives them.

========= ===== ============== ===================================
Port      Layer Edge           Pin (x1, y1) to (x2, y2)
========= ===== ============== ===================================
``iref``  met2  top            (51.2, 348.3) to (52.2, 349.3)
``out``   met2  right          (231.8, 299.8) to (232.8, 300.8)
``code0`` met2  right          (231.0, 284.4) to (232.8, 285.4)
``code1`` met2  right          (231.0, 288.4) to (232.8, 289.4)
``code2`` met2  right          (231.0, 292.4) to (232.8, 293.4)
``range`` met2  right          (231.0, 296.4) to (232.8, 297.4)
``vdd``   met5  top            (0, 345.3) to (232.8, 349.3)
``vss``   met5  all but top    (0, 0) to (232.8, 343.3)
========= ===== ============== ===================================

``iref`` is node X of the Wilson loop, so its wire should be kept short and
away from switching nets. ``vss`` is a plate over the whole macro except the
``vdd`` strip, so a power grid can land on either anywhere along it.

3. Operating conditions
=======================

The sink is specified, and was simulated, under the conditions below.

=============================== ======= ======= ======= ====== ==========================================
Parameter                       Min     Typ     Max     Unit   Note
=============================== ======= ======= ======= ====== ==========================================
Supply ``vdd``                  1.62    1.8     1.98    V
Temperature                     -40     27      125     C
Output voltage ``out``          0.45    1.0     1.6     V      Down to 0.35 V at the locked corners (stretch row)
Reference current                       20              uA     Into ``iref``, sourced from ``vdd``
Reference source impedance              20              MOhm   In parallel with the reference, with its noise
Room at ``iref`` below ``vdd``  0.377                   V      At fs, 1.62 V, -40 C, RC high (room check
                                                               run); 0.426 V, at ss_cold, is the least of
                                                               the locked corners and the crossings run
                                                               (section 7)
Code input, low                         0               V      ``vss``
Code input, high                        ``vdd``         V      Driven through 1 kOhm with 1 ns edges in the testbenches
=============================== ======= ======= ======= ====== ==========================================

The output must not stand above ``vdd`` for long. In the power-up bench,
``out`` is held at 1.0 V while ``vdd`` ramps from 0 V, and the sink then draws
6.5 mA at tt and 15.6 mA at ff_hot from ``out`` at the start of the ramp.
The first sample under 0.1 mA falls at 1.36 us at tt and 2.33 us at ff_hot,
after samples at 1.25 us and 2.13 us that were still above it (curves run,
extracted cells). The likely path is the drain junctions
of the transmission gates' pfets, whose wells sit on ``vdd``. The leakage
bench holds ``vdd`` at 0 V and reads 49.1 mA to 65.1 mA into ``out`` at
1.6 V, and at most 194 nA at 0.3 V (CI run, extracted cells, four locked
corners). A front end that powers ``out`` before ``vdd`` must keep it within
the ratings below or limit this current.

3.1 Absolute maximum ratings
----------------------------

The ratings below are the limits beyond which the sink is not designed to
be taken, even briefly. They come from the kit's documented ranges for its
devices and from the pins' junctions; no stress test was run.

=============================== =============== =============== ====== ==========================================
Parameter                       Min             Max             Unit   Note
=============================== =============== =============== ====== ==========================================
Supply ``vdd`` to ``vss``       -0.3            1.98            V      The kit documents its 1.8 V devices'
                                                                       models for V_DS and V_GS up to 1.95 V,
                                                                       so 1.98 V is 30 mV past that range
``out`` to ``vss``              -0.3            1.98            V      And at most ``vdd`` + 0.3 V, also with
                                                                       ``vdd`` at 0 V: 207 nA at 0.3 V, 65 mA
                                                                       at 1.6 V (leakage bench, CI and
                                                                       crossings runs)
``iref`` to ``vss``             -0.3            1.98            V      And at most ``vdd`` + 0.3 V; gates of
                                                                       M3 and the clamp's inverter, and M4
``code0`` to ``code2``          -0.3            1.98            V      And at most ``vdd`` + 0.3 V; inverter
                                                                       gates only
Junction temperature            -40             125             C      The simulated range
=============================== =============== =============== ====== ==========================================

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

The slow cold corner at low supply sets the headroom and, among the locked
corners, the reference's compliance; the fs process with high R and C at
1.62 V and -40 C, which no locked corner holds, leaves less room at ``iref``
(section 7). The fast hot corner at high supply sets the noise and the
filter's lowest R and C. The slow cold corner with low R/C sets the Wilson
loop's margin, because Cc is a MIM capacitor while the loop's second pole is
on gate capacitance.

4.2 Runs
--------

The figures in this datasheet come from the runs below. Every run used
ngspice through signoff 1.6c on 2026-12-25, on the cells of this release.
Every cell is drawn. An extracted run simulates the core, the bias branch,
the filter and the gate-line clamp extracted with capacitance only, joined
through ``benches/tusmi_wired.spice``, which adds the wiring capacitance
that the macro's own extraction gives between them (section 10).

================ ======================================================== ==========================
Run              Command                                                  Cells
================ ======================================================== ==========================
CI run           ``make test`` in ``.ci/run`` on a clean clone            extracted
Curves run       ``make curves``, then ``make plots``                     extracted
Margins run      ``make margins``, four locked corners, both ranges       schematic
Shares run       ``make shares``, four locked corners                     schematic
Crossings run    ``make crossings``, sixteen corners between the locked   extracted, margins and
                 ones                                                     clamp benches schematic
Clamp run        ``make clamp``, the clamp alone at the four locked       schematic clamp
                 corners
Mismatch run     ``signoff sim signoff/tusmi.toml mismatch --corner tt    schematic
                 --schematic``
Characterization ``make characterize``, four locked corners (drift at tt   extracted
run              alone, codes also with 50 mismatch samples at tt, codes
                 and noise spectrum also with ``range`` high)
Room check run   ``signoff sim benches/crossings.toml fullscale startup    extracted
                 --corner x_fs_hot --at vdd=1.62 --at temp=-40``, the fs
                 process with high R and C at 1.62 V and -40 C
================ ======================================================== ==========================

4.3 Results
-----------

The table below gives every locked row and every own row at the four
corners from the CI run, on the four extracted cells. The rows ending in
``_low`` are run with ``range`` high. The Verdict column repeats the marks recorded
with the CI run.

====================== ================== ====== ======= ====== ============= ======================================
Row                    Limit              tt     ss_cold ff_hot ss_cold_lowrc Verdict
====================== ================== ====== ======= ====== ============= ======================================
``noise_100k``         <= 6 pA/rtHz       2.21   1.92    2.60   2.21          met, extracted
``headroom``           <= 1 %             0.048  0.043   0.144  0.051         met, extracted
``fullscale``          -1.5 % to 1.5 %    0.198  0.098   0.264  0.114         met, extracted
``ratio_mismatch``     \|mean\| + 3 sigma 0.350                               met, extracted, 50 samples
                       <= 4 %
``loop_pm``            >= 55 deg          84.8   85.9    83.4   83.6          met, extracted
``supply``             <= 30 uA           11.2                                met, extracted
``function_tt``        <= 1.5 %           0.262                               met, extracted
``function``           <= 1.5 %           0.262  0.190   0.310  0.139         met, extracted
``powerup``            <= 3 ms            2.03   2.45    1.67   1.51          met, extracted
``model_noise``        -1.5 dB to 1.5 dB  -0.006 -0.008  -0.005 -0.0002       met, model against extracted
``noise_1k``           <= 30 pA/rtHz      21.7   16.9    27.5   26.5          stretch, met
``headroom_035``       <= 1 %             0.369  0.184   0.810  0.088         stretch, met
``noise_1k_own``       <= 30 pA/rtHz      21.7   16.9    27.5   26.5          met, extracted (own row)
``model_in_100k``      <= 6 pA/rtHz       2.21   1.92    2.60   2.21          met, model (own row)
``model_in_1k``        <= 30 pA/rtHz      21.7   16.9    27.5   26.5          met, model (own row)
``model_step``         <= 1 %             0.0067 0.0035  0.0111 0.0061        met, model against extracted (own row)
``model_noise_low``    -1.5 dB to 1.5 dB  0.015  0.015   0.016  0.016         met, model against extracted (own row)
``drain_match``        -10 mV to 10 mV    -1.92  1.22    -3.91  0.66          met, extracted (own row)
``noise_iout``         39.2 uA to 40.8 uA 40.08  40.04   40.11  40.05         met, extracted (own row)
``noise_iout_low``     19.6 uA to 20.4 uA 20.06  20.04   20.08  20.05         met, extracted (own row)
``supply_iout``        39.2 uA to 40.8 uA 40.08  40.04   40.11  40.05         met, extracted (own row)
``powerup_iout``       39.2 uA to 40.8 uA 39.97  39.72   40.15  39.77         met, extracted (own row)
``noref``              <= 1 %             0.0001 0.016   0.013  0.032         met, extracted (own row)
``leakage_iout``       39.2 uA to 40.8 uA 40.08  40.04   40.11  40.05         met, extracted (own row)
``leakage``            <= 10 nA           0.058  0.054   5.40   0.054         met, extracted (own row)
``startup_iout``       39.2 uA to 40.8 uA 39.97  39.72   40.15  39.77         met, extracted (own row)
``startup_late``       <= 1.5 %           0.059  0.142   0.010  0.001         met, extracted (own row)
``startup_ramp_iout``  39.2 uA to 40.8 uA 39.97  39.72   40.15  39.77         met, extracted (own row)
``startup_ramp``       <= 1.5 %           0.011  0.068   0.0013 0.0003        met, extracted (own row)
``startup_dip_iout``   39.2 uA to 40.8 uA 39.97  39.72   40.15  39.77         met, extracted (own row)
``startup_dip``        <= 1.5 %           1.5e-6 2.2e-4  1.1e-6 1.3e-7        met, extracted (own row)
``fullscale_low``      -1.5 % to 1.5 %    0.291  0.207   0.378  0.247         met, extracted (own row)
``function_low``       <= 1.5 %           0.374  0.323   0.446  0.280         met, extracted (own row)
``headroom_low``       <= 1 %             0.045  0.031   0.144  0.037         met, extracted (own row)
``noise_100k_low``     <= 6 pA/rtHz       1.58   1.37    1.86   1.57          met, extracted (own row)
``ratio_mismatch_low`` \|mean\| + 3 sigma 0.491                               met, extracted, 50 samples (own row)
                       <= 4 %
====================== ================== ====== ======= ====== ============= ======================================

The row ``ratio_mismatch`` is a schematic run at tt in the specification's
terms. That run (``signoff sim signoff/tusmi.toml mismatch --corner tt
--schematic``, 50 samples, fixed seed) reads 0.354 % (sigma 0.098 %), and
0.556 % (sigma 0.127 %) with ``range`` high. The CI run's extracted cells,
above, read 0.350 % and 0.491 %.

The model's rows compare the Verilog-A model, fitted at each corner by the
model bench, with the transistors of the same run (section 9). The rows from
``noise_1k_own`` on are the project's own. ``noise_1k_own`` holds the 1 kHz
stretch limit as a binding row now that it is met. ``model_in_100k`` and
``model_in_1k`` hold the model's own noise to the specification's limits, so
that a long sweep on the model stands for the transistors. The rows ending in
``_iout`` and ``_iout_low`` hold the code-7 current that the noise, supply,
power-up, leakage and start-up benches check before any other figure. Those
benches print nothing more on a sink that misses its range's full scale,
40 uA / (1 + range), by 2 %, so a dead or mis-coded sink fails these rows
rather than passing the others. ``noref`` and ``leakage``
hold the sink off without its reference, which the native M3 would otherwise
prevent when hot (section 6.6). ``startup_late``, ``startup_ramp`` and
``startup_dip`` show it settled after a late reference, a slow supply and a
supply dip (section 4.5), and ``model_step`` holds the model to the
transistors after a code step (section 9). ``drain_match`` holds M1's drain
at the array's on the extracted core (section 6.3). The rows ending in
``_low`` apply the specification's limits to 2.5 uA x (code + 1) with
``range`` high, and ``model_noise_low`` holds the model's noise there.

Each row is measured as given in the table below.

=================== ==========================================================================
Row                 Measurement
=================== ==========================================================================
``noise_100k``      Output current noise at 100 kHz, code 7, ``out`` at 1.0 V, from ``.noise``
``headroom``        Largest change of the output current from its 1.0 V value, ``out`` swept
                    from 0.45 V to 1.6 V, worst of codes 0 to 7
``fullscale``       Error of the code 7 current against 40 uA, ``out`` at 1.0 V
``ratio_mismatch``  Code 7 current over the current into ``iref``, against 2, untrimmed,
                    fixed-seed mismatch run at tt
``loop_pm``         Wilson loop phase margin, loaded by the filtered gate line and every
                    array gate
``supply``          Supply current without the reference and output currents, code 7, tt
``function_tt``     Worst code current error against 5 uA x (code + 1), codes 0 to 7 and back,
                    1 ms a code, tt
``function``        The same at every corner
``powerup``         Time from the supply ramp until the code 7 current stays within 1 % of its
                    final value
``model_noise``     Verilog-A model against the transistors, output noise at 100 kHz, code 7,
                    in dB, parameters from the same corner's block benches
``noise_1k``        Output current noise at 1 kHz, code 7, ``out`` at 1.0 V (stretch)
``headroom_035``    As ``headroom``, with ``out`` swept from 0.35 V (stretch)
``noise_1k_own``    As ``noise_1k``, held as a binding row
``model_in_100k``   The model's own output noise at 100 kHz, code 7, ``out`` at 1.0 V
``model_in_1k``     The model's own output noise at 1 kHz, code 7, ``out`` at 1.0 V
``noref``           Code 7 current with no reference source and the 20 MOhm shunt kept,
                    ``out`` at 1.0 V, 5 ms after a 10 us supply ramp, as a share of 40 uA
``*_iout``          Code 7 current at the operating point of the named bench, ``out`` at
                    1.0 V (``powerup_iout`` 8 ms and ``startup_iout`` 7 ms after the supply)
``leakage``         Current into ``out`` at 1.6 V, code 7, ``iref`` held at ``vss``
``startup_late``    Code 7 current 3 ms after a reference that arrives 1 ms after the
                    supply, against its value at 7 ms; no figure unless it moves by less
                    than 0.2 % over the last 1 ms
``startup_ramp``    The same, 3 ms after a 1 ms ramp of supply, reference and code bits
``startup_dip``     The same, 3 ms after ``vdd``, the reference's supply and the code bits
                    return from 10 us at 1.2 V; no figure unless the dip moved the current
                    by more than 0.1 %
``model_step``      Largest difference between model and transistors 10 us, 100 us and one
                    gate-line time constant after a code step from 0 to 7, as a share of the
                    transistors' code 7 current
``model_noise_low`` As ``model_noise``, with ``range`` high
``drain_match``     Mean of M1's four replica drains less the mean of the eight array drains,
                    code 7, ``out`` at 1.0 V, extracted core
``*_low``           The row of the same name with ``range`` high, against 2.5 uA x (code + 1)
                    (``ratio_mismatch_low`` against a ratio of 1)
=================== ==========================================================================

The crossings run held every binding row and every own row at all sixteen
corners between the locked ones, on the extracted cells, with at most
6.06 nA on ``leakage`` and 0.273 % on ``noref``, and the rows of the low
range held there too (``fullscale_low`` at most 0.389 %). The 0.35 V stretch row read
up to 1.60 % at three hot crossings with high R/C or the ss or fs process.
The worst figures are given in the TUSMI design notes, note 10.

4.4 Supply current
------------------

The supply current excludes the reference and output currents and is taken
at code 7 with ``out`` at 1.0 V. The table below gives it at every corner from
the supply rejection bench's operating point (characterization run, extracted
cells). The ``supply`` row reads the same 11.2 uA at tt in the CI run. At
ff_hot the four drivers' inverters, three for the code bits and one for
``range``, leak near 0.37 uA each (margins run, schematic cells), which the
range driver added to the figure before the second range.

================ =========
Corner           ``vdd``
================ =========
tt               11.19 uA
ss_cold          11.09 uA
ff_hot           12.85 uA
ss_cold_lowrc    11.08 uA
================ =========

4.5 Start-up, supply dip and power-down
---------------------------------------

The sink settles within 1.5 % of its final current 3 ms after the last of
supply and reference arrives, and holds the same after a short supply dip.
Three benches check this at code 7 with ``out`` at 1.0 V, each against the
current at 7 ms. In ``startup`` the reference arrives 1 ms after a 10 us
supply ramp. In ``startup_ramp`` the supply, the reference and the code bits
ramp together over 1 ms. In ``startup_dip`` the settled sink sees ``vdd``, the
reference's supply and the code bits fall to 1.2 V with 1 us edges for 10 us.
These benches and the power-up bench take the reference from a pfet mirror
(W = 160 um, L = 4 um) on the reference's own supply, set by 20 uA into its
diode, as a reference on the chip would be. An ideal source has no
compliance and lifted X to 4.2 V while the loop could not yet take its
current (TUSMI design review, R25). The mirror gives 0.8 % less than 20 uA
at ss_cold, where it has only the room at ``iref`` across its output, so the
final current there reads 39.72 uA against 40.04 uA with the ideal source.
The table below gives each row from the CI run (extracted cells), with the
least current during the dip and X's highest value in any of the benches.

============================ ======= ======= ======= ============= =========
Figure                       tt      ss_cold ff_hot  ss_cold_lowrc Limit
============================ ======= ======= ======= ============= =========
``startup_late`` (%)         0.059   0.142   0.010   0.001         1.5
``startup_ramp`` (%)         0.011   0.068   0.0013  0.0003        1.5
``startup_dip`` (%)          1.5e-6  2.2e-4  1.1e-6  1.3e-7        1.5
Least current in dip (uA)    37.56   23.28   39.83   26.36
Highest X (V)                1.05    1.20    0.87    1.16          ``vdd`` + 0.3
============================ ======= ======= ======= ============= =========

Each bench prints no error unless its final current lies within 2 % of
40 uA and moves by less than 0.2 % over the last 1 ms, and the dip bench
also needs the dip to have moved the current by more than 0.1 %. Each also
prints no figure where X rises more than 0.3 V above ``vdd`` at any time.
The mirror's own supply dips with ``vdd``, so its recovery is part of the
dip's figure.

With no reference source, the 20 MOhm shunt alone would feed the mirror
(VDD - V_X) / 20 MOhm, and the sink would carry 2 (VDD - V_X) / 20 MOhm.
The gate-line clamp holds G while X sits this low (section 6.6.1), so the
output stays far under that figure. The sink therefore turns off when its
reference is removed, and a chip can use this as the block's power-down. With
``iref`` held at ``vss`` and ``out`` at 1.6 V the current into ``out`` is an
upper bound of the off paths' leakage. The table below gives these cases at
code 7 (CI run, extracted cells).

=============================================== ======= ======= ======= ============= =========
Figure                                          tt      ss_cold ff_hot  ss_cold_lowrc Limit
=============================================== ======= ======= ======= ============= =========
V_X with no reference (V)                       0.334   0.521   0.051   0.521
2 (VDD - V_X) / 20 MOhm (% of full scale)       0.367   0.275   0.482   0.275
``noref``, no reference (% of full scale)       0.0001  0.016   0.013   0.032         1
``leakage``, ``iref`` at ``vss`` (nA)           0.058   0.054   5.40    0.054         10
=============================================== ======= ======= ======= ============= =========

4.6 Supply rejection
--------------------

The table below gives the output current per volt of ripple on ``vdd`` at
code 7 with ``out`` at 1.0 V, in nA/V (psrr bench, characterization run,
extracted cells). The first four rows hold the reference source and its
20 MOhm shunt on a quiet supply, which gives the sink's own rejection. The
last four put the shunt on ``vdd``, as for a reference built on the chip's
supply.

====================== ======= ======= ======= =============
Frequency              tt      ss_cold ff_hot  ss_cold_lowrc
====================== ======= ======= ======= =============
100 Hz                 17.5    38.6    7.5     36.9
10 kHz                 54.9    112     33.7    132
100 kHz                57.4    167     91.9    178
1 MHz                  226     1312    837     1269
100 Hz, shunt on vdd   111     126     103     131
10 kHz, shunt on vdd   56.5    114     36.8    134
100 kHz, shunt on vdd  58.8    168     92.9    180
1 MHz, shunt on vdd    226     1312    837     1268
====================== ======= ======= ======= =============

The shunt passes 1/(20 MOhm), 50 nA/V, into ``iref``, and the mirror doubles
it at the output, so at low frequency it adds about 100 nA/V to the sink's
own figure. Above a few kHz Cc on X bypasses it and the two cases meet. At
10 kHz and 100 mV of ripple the output moves by at most 13.4 nA, 0.034 % of
full scale. The range switches' gates sit on ``vdd``, and before they were
added the sink read 37.7 nA/V at 10 kHz at tt (section 6.10).

.. figure:: tusmi_psrr.png

   Output current per volt of ``vdd`` ripple, code 7, ``out`` at 1.0 V, with
   the reference's shunt on a quiet supply (solid) and on ``vdd`` (dashed).

4.7 Output impedance and capacitance
------------------------------------

The output impedance at code 7 with ``out`` at 1.0 V is given in the table
below (characterization run, extracted cells). ``out``'s capacitance is
taken from the admittance at 1 MHz, where its phase lies within 0.2 deg of
90 deg at every corner.

================================ ======= ======= ======= =============
Figure                           tt      ss_cold ff_hot  ss_cold_lowrc
================================ ======= ======= ======= =============
\|Z\| at 100 Hz (MOhm)           153     2763    79.4    2395
\|Z\| at 10 kHz (MOhm)           53.0    191     28.7    190
\|Z\| at 100 kHz (MOhm)          6.19    19.2    3.41    19.2
\|Z\| at 1 MHz (kOhm)            619     1925    341     1925
\|Z\| at 10 MHz (kOhm)           59.0    191     32.5    191
``out`` capacitance, code 7 (fF) 257     82      467     82
``out`` capacitance, code 0 (fF) 90      67      120     67
================================ ======= ======= ======= =============

The capacitance depends on the corner because at 1.0 V the transmission
gates' devices sit near their thresholds, and their channel charge appears
only where one is inverted.

.. figure:: tusmi_zout.png

   Output impedance at codes 7 (solid) and 0 (dashed), ``out`` at 1.0 V.

4.8 Temperature drift
---------------------

From -40 C to 125 C at tt and 1.8 V, code 7, ``out`` at 1.0 V, full scale
moves from 40.071 uA to 40.085 uA, 2.2 ppm/K, and its ratio to the current
into ``iref`` 1.8 ppm/K (drift bench, characterization run, extracted cells).
Both are taken by the box method, the spread over the mean and 165 K. The
reference source is ideal, so a real reference adds its own drift, and the
full scale includes the shunt current, which follows V_X.

.. figure:: tusmi_drift.png

   Full scale and its ratio to ``iref`` against temperature, tt, 1.8 V.

4.9 Error at every code
-----------------------

The current at every code with ``out`` at 1.0 V is given in the table below
(codes bench, characterization run, extracted cells), in uA.

====== ======= ======= ======= =============
Code   tt      ss_cold ff_hot  ss_cold_lowrc
====== ======= ======= ======= =============
0      5.0099  5.0049  5.0140  5.0057
1      10.020  10.010  10.027  10.011
2      15.030  15.015  15.040  15.017
3      20.040  20.020  20.053  20.023
4      25.050  25.025  25.066  25.029
5      30.059  30.029  30.079  30.034
6      35.069  35.034  35.093  35.040
7      40.079  40.039  40.106  40.046
====== ======= ======= ======= =============

Every code stands high by the same share, so the error against
5 uA x (code + 1) is the full-scale error (at most 0.021 LSB of 5 uA,
0.264 %, at ff_hot), and end-point INL and DNL are zero without mismatch. The
same bench run at tt with 50 fixed-seed mismatch samples gives end-point INL
from -0.0054 LSB to 0.0067 LSB, DNL from -0.011 LSB to 0.010 LSB, and
INL against the ideal from -0.0074 LSB to 0.034 LSB (characterization run,
extracted cells).

With ``range`` high the same bench gives the currents below, in uA, against
2.5 uA x (code + 1) (characterization run, extracted cells).

====== ======= ======= ======= =============
Code   tt      ss_cold ff_hot  ss_cold_lowrc
====== ======= ======= ======= =============
0      2.5073  2.5052  2.5102  2.5062
1      5.0145  5.0104  5.0196  5.0124
2      7.5218  7.5155  7.5289  7.5186
3      10.029  10.021  10.038  10.025
4      12.536  12.526  12.548  12.531
5      15.044  15.031  15.057  15.037
6      17.551  17.536  17.566  17.543
7      20.058  20.041  20.076  20.049
====== ======= ======= ======= =============

Every code again stands high by the full-scale error, at most 0.030 LSB of
2.5 uA (0.378 %, at ff_hot).

4.10 Reference range
--------------------

The sink follows a reference from 10 uA to 30 uA. The table below gives the
full-scale ratio to the current into ``iref`` and the room at ``iref`` below
``vdd`` at 10 uA, 20 uA and 30 uA (refrange bench, characterization run,
extracted cells).

============================ ======= ======= ======= =============
Figure                       tt      ss_cold ff_hot  ss_cold_lowrc
============================ ======= ======= ======= =============
Ratio at 10 uA               2.0007  2.0001  1.9997  2.0003
Ratio at 30 uA               2.0000  1.9998  1.9996  1.9998
Room at 10 uA (V)            0.968   0.617   1.358   0.644
Room at 20 uA (V)            0.772   0.426   1.151   0.481
Room at 30 uA (V)            0.605   0.261   0.978   0.342
============================ ======= ======= ======= =============

The ratio stays within 0.04 % of 2 over the range. The room falls by 70 mV
to 100 mV for each 5 uA at the cold corners, so a reference above 20 uA
must work with less room than the 20 uA figures of sections 3 and 7.

4.11 Noise spectrum
-------------------

The output current noise at code 7 with ``out`` at 1.0 V, integrated from
10 Hz to 100 kHz and from 10 Hz to 10 MHz, is given in the table below
(noisesweep bench, characterization run, extracted cells), in nA rms. The
spectrum is the first figure of section 5.

================================= ======= ======= ======= =============
Band                              tt      ss_cold ff_hot  ss_cold_lowrc
================================= ======= ======= ======= =============
10 Hz to 100 kHz                  1.61    1.36    1.92    1.78
10 Hz to 10 MHz                   10.0    11.3    10.3    11.1
10 Hz to 100 kHz, ``range`` high  0.91    0.78    1.08    1.00
10 Hz to 10 MHz, ``range`` high   19.6    17.2    20.9    16.5
================================= ======= ======= ======= =============

With ``range`` high the noise up to 100 kHz falls, as the eight conducting
fingers' resistors and channels make less of it, but above 1 MHz it rises
(8.4 pA/rtHz at 10 MHz at tt against 3.9 pA/rtHz with ``range`` low), and
the noise to 10 MHz nearly doubles. The cause above 1 MHz was not isolated.

5. Typical curves
=================

The curves below come from the curves run, each PNG drawn by a script in
``plots/`` from that run's folders. The output characteristic, the code step,
the power-up and the loop are transistor runs on the extracted cells. The noise
plot shows the model bench's transistor sweep beside the model fitted at the
same corner. Every sweep took seconds on the transistors, so no curve uses the
model in their place.

.. figure:: tusmi_noise.png

   Output current noise from 10 Hz to 10 MHz at code 7, transistors (solid)
   and model (dashed), with ``range`` low (left) and high (right). The
   model's white floor leaves the transistors above 1 MHz to 2 MHz, where
   parasitic poles of the array lift their noise.

.. figure:: tusmi_iv.png

   Output current against output voltage at every code, with ``range`` low
   (left) and high (right).

.. figure:: tusmi_codestep.png

   Output current after a code step from 0 to 7, a step of ``range`` each way
   at code 7, and the step back to code 0, time on a log scale from the edge.

.. figure:: tusmi_powerup.png

   Output current at code 7 after a 10 us ramp of the supply, the reference
   and the code bits.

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
M1's current to equal the reference. The margins run gives M3 at least 653 mV and M2 at least
461 mV above V_dsat (schematic cells).

6.2 Added diode M4
------------------

The added diode M4 sits at the top of the reference leg. It holds the
replica cascodes' drains near the array's mid-range output, so the replica
cascodes and the array's cascodes work at similar drain voltages. M4 is a
native nfet_03v3_nvt, because an LVT diode in its place left too little
voltage across the replica cascodes at ff_hot. At hot corners the native M4
runs in its linear region, since its threshold is below zero. This is
harmless, because the replica cascodes keep at least 103 mV of margin there
(crossings run, margins bench on the schematic cells).

6.3 Replica cascodes on M1
--------------------------

Four copies of the array's LVT cascode, gated by CG, sit between M1 and M4.
With M4 alone above M1, M1's drain would drift with temperature away from the
array drains, far enough to put M1 in its linear region at ff_hot. With the
replicas, M1's drain equals the array drains by construction. The own row
``drain_match`` reads V_Z - V_DA within 3.91 mV at every corner on the
extracted core (CI run), and the margins run within 3.97 mV on the schematic
cells (section 6.11).

6.4 Wide-swing bias branch and LVT cascodes
-------------------------------------------

The cascode gates CG are set by a wide-swing branch, so each unit's drain
sits just above saturation and the output keeps its current down to 0.45 V.
The cascodes are nfet_01v8_lvt, whose low threshold leaves them saturated at
that output voltage. The branch is a feeder nfet of a quarter unit on Y, a
1:4 pfet mirror that makes one unit current, and a weak LVT diode that sets
CG. The feeder takes its gate from Y rather than G, so CG comes up with the
master and not a filter time constant later, and its small size keeps the
load on Y light. The feeder carries two unit fingers' resistors in series at a
quarter of the unit current, and the diode two in parallel, so CG rises with
the units' sources. Every resistor of the branch is drawn as the units' own
22.4 um bars, so the bars' heads track as well (section 10). The margins run
gives the branch at least 143 mV of saturation margin, less the resistor
drops (schematic cells, ss_cold).

6.5 Gate-line RC filter outside the loop
----------------------------------------

Rf (five 1 MOhm pieces of res_high_po_0p35, 5 MOhm) and Cf (nine
cap_mim_m3_1 pieces of 58.7 um, 62 pF) pass Y to G. With the unit gates, G
sees 65 pF at tt, which puts the filter pole near 460 Hz (model bench, CI
run). The filter keeps the noise of the reference leg and the master off the
array. It sits outside the Wilson loop, so the loop sees only Rf's end
capacitance at Y and not the filter pole. The filter's time constant is held
by the power-up row. At ss_cold, Rf x C_G is 0.415 ms (5.73 MOhm and
72.5 pF, model bench, CI run), and power-up takes 2.45 ms, near six time
constants. Rf's own noise still sets the 1 kHz figure (21.2 of 22.3 pA/rtHz at
tt, shares run, schematic cells). Cf grew by 1.7 in area with the degenerated
units, rather than Rf, because the worst 1 kHz case is at low R/C and hot,
where the pole sits near 1 kHz and a larger Rf adds noise about as fast as it
filters it.

6.6 Native M3
-------------

M3 is a native nfet_03v3_nvt of W = 2.5 um, L = 0.9 um, with its body on
``vss`` and its drain on ``vdd``. The degenerated units raise Y, and X with it,
by the resistor drop. The first sink's LVT M3 in its own p-well, body on Y,
then left 0.22 V of room at ``iref`` at ss_cold, and a wider LVT gains only
73 mV a decade of width (TUSMI design review, D2). The native device's low
threshold gives the room back, 0.426 V at ss_cold (section 7). Its threshold
goes negative when hot, so a wide native M3 would hold Y up and keep the
array on with no reference source (1.83 % of full scale at sf, 1.62 V, 125 C
with W = 48 um, TUSMI design review, D3). M3 is therefore narrow. Even at
W = 2.5 um it held Y near 0.28 V with ``iref`` held at ``vss``, so the output
read 221 nA at code 7 at ff_hot and 342 nA at sf, 1.98 V, 125 C, and 1.04 %
of full scale with no reference source at that crossing (a copy of the sink
without its clamp, schematic cells, TUSMI design notes, note 17). The kit's
native model stops at L = 0.908 um, and a bleed from Y large enough to stop
the leak took the room at ``iref`` below 0.35 V, the least that the
reference source is given.

6.6.1 Gate-line clamp
~~~~~~~~~~~~~~~~~~~~~

The cell ``tusmi_clamp`` turns the sink off without its reference. An
inverter with its input on X (a pull-down nfet of 1 um x 1 um under two
0.5 um x 20 um pfets in series) drives an nfet of 0.42 um x 4 um from G to
``vss``. The inverter switches at 0.39 V to 0.60 V of X, while X is at least
0.78 V in use (clamp and crossings runs, CI run). The clamp acts on G, after the filter, rather than on Y: a
clamp on Y lies inside the Wilson loop, and every sizing of one that was run
oscillated with no reference at some corner. On G it loads Y only through
Rf's 5 MOhm. In use its off current is at most 14.0 pA at ff_hot (clamp
run) and 20.6 pA at sf, 1.98 V, 125 C (crossings run). Through Rf that
lowers full scale by about 0.03 % at ff_hot (by hand), which the
``fullscale`` row includes. With ``iref`` at ``vss`` and ``out`` at 1.6 V the output
reads at most 5.40 nA at code 7 (CI run, ff_hot); with no reference source it
reads at most 0.032 % of full scale, steady to 3e-8 % over the bench's last
1 ms. The ``leakage``, ``noref`` and ``startup_late`` rows hold those cases
(TUSMI design notes, note 17).

6.7 Compensation capacitor Cc on X
----------------------------------

X is the loop's high-impedance node, so Cc there sets the dominant pole. The
first cut's Cc, half the present value, missed the 55 deg limit at
ss_cold_lowrc, because a low MIM corner shrinks Cc while the second pole at Y
stays on gate capacitance. Cc is now four 35 um x 35 um pieces of
cap_mim_m3_1 (9.8 pF), and ``loop_pm`` reads at least 83.4 deg (CI run, extracted cells). The
degenerated M1 has a lower transconductance, which moved the crossover from
2.2 MHz to 3.2 MHz down to 0.81 MHz to 1.22 MHz (CI run against the first
sink's). The loop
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

6.9 Degenerated units
---------------------

Every matched unit (M1's four, M2 and the eight array units) is two fingers
of W = 8 um, L = 6 um, and each finger has its own res_high_po_0p69 resistor
of L = 112 um (55.4 kOhm by the kit's model card at 27 C, 0.14 V at
2.5 uA) under its source. The first sink
had undegenerated units of W = 12 um, L = 8 um, and missed the 1 kHz stretch
row at 76 to 89 pA/rtHz, because Rf's thermal noise on G reached the output
through the array's full transconductance. The resistor lowers a unit's
transconductance to 20.8 uS at tt (model bench, CI run), so every voltage
noise on G, Y and the units' own gates reaches the output reduced, and the
resistors' own 4kT/R takes the place of most of the channel noise. The
1 kHz figure fell to 16.9 to 27.5 pA/rtHz and the 100 kHz figure from up to
5.05 pA/rtHz (TUSMI design notes, note 3) to 1.9 to 2.6 pA/rtHz (CI run,
extracted cells).

Each finger has its own resistor, in its own column, so the resistors share
the units' common centroid, and every resistor tracks the others in
temperature. The 0.69 um bar reads 0.57 % of ratio mismatch against 1.02 %
for a 0.35 um bar of the same resistance (TUSMI design review, D5). A unit of
W = 6 um, L = 8 um a finger lost the 0.35 V stretch row when hot, because
each unit needs I x Rs + V_dsat. The wider finger has a lower V_dsat, and the
longer resistor holds its degenerated transconductance, and with it the
1 kHz noise, where it was (TUSMI design notes, note 15). Every unit is its
own instance, so each draws its own mismatch.

6.10 Range switches
-------------------

Each finger of every matched unit has an nfet_01v8 switch of W = 8 um,
L = 0.15 um between its source resistor and ``vss``. With ``range`` high
the switches of one finger of each array unit open, and the unit carries
half its current. The other eighteen switches, under M1's eight fingers,
M2's two and each array unit's other finger, have their gates on ``vdd``, so
every conducting finger sees the same series resistance, as the always-on
unit's transmission gate is held on for the same reason. The switches of the
stopped fingers take their gate from the first of two inverters on
``range``, the same pair as a code bit's. A closed switch reads 93 Ohm to
115 Ohm over the four corners, 0.2 % of the finger's resistor, and the eight
open ones pass 0.26 nA at ff_hot (margins run, schematic cells). At the
source a switch adds nothing to the output stack, so the headroom stays
(``headroom_low`` at most 0.144 %, CI run).

A 4 um switch, which the resistance alone allows, raised the supply rejection
at 10 kHz from 37.3 nA/V to 81.6 nA/V at tt (schematic cells, psrr bench),
because ripple on the switches' gates moves the array's current above the
filter's corner, where the loop no longer corrects G. The 8 um switch keeps
less than half of that rise (section 4.6).

In each group of two or more units the stopped fingers lie half in the upper
row and half in the lower. The four units of bit 2 keep their centroid at the
core's centre in both ranges. The two units of bit 1, the always-on unit and
the bit-0 unit cannot, and their conducting fingers stand 27 um to 36 um
from the centre with ``range`` high. With ``range`` high the array's cascodes
carry half their current and V_DA stands 24 mV to 39 mV above M1's replica
drain, so the low range reads about 0.1 % higher than the range low (margins
and CI runs). A change of ``range`` moves charge onto G like a code step and
settles to 1 % in 194 us to 296 us (section 8).

6.11 Operating point
--------------------

The operating point at code 7 with ``out`` at 1.0 V is given below. Every
margin is V_DS - V_dsat less the drop across the device's source resistor.
The margins name devices inside drawn cells, which extraction renumbers, so
they come from the margins run on the schematic cells. V_Z - V_DA is also
read on the extracted core by the drain bench of the CI run.

================================== ========== ======= ======= ======= =============
Figure                             Cells      tt      ss_cold ff_hot  ss_cold_lowrc
================================== ========== ======= ======= ======= =============
Bias-branch margin (mV)            schematic  416     143     415     180
V_Z - V_DA (mV)                    extracted  -1.92   1.22    -3.91   0.66
V_Z - V_DA (mV)                    schematic  -1.98   1.15    -3.97   0.60
Array drain V_DA (V)               schematic  0.373   0.334   0.424   0.298
Array unit margin (mV)             schematic  116     91      142     91
M1 finger margin (mV)              schematic  114     92      138     92
M3 margin V_DS - V_dsat (mV)       schematic  881     652     1111    698
M2 margin V_DS - V_dsat (mV)       schematic  558     637     461     629
Largest closed range switch (Ohm)  schematic  95      93      115     93
================================== ========== ======= ======= ======= =============

6.12 What the sink does not do
------------------------------

The sink has no trimming, and the ratio error is untrimmed. It has no
power-down or enable pin, and code 0 still sinks 5 uA, or 2.5 uA with
``range`` high. It holds no code register. It has no reference of its own
and needs the 20 uA from outside. It only sinks current.

7. Reference pin compliance
===========================

The reference source sits between ``vdd`` and ``iref`` and must keep its
current with only the room left above X. The table below gives that room at
code 7 with ``out`` at 1.0 V, printed by the full-scale bench in the CI run
(extracted cells).

================ ==============================
Corner           Room at ``iref`` below ``vdd``
================ ==============================
tt               0.772 V
ss_cold          0.426 V
ff_hot           1.151 V
ss_cold_lowrc    0.481 V
================ ==============================

The room is smallest at the cold corners, where the supply is lowest and
M3's threshold is highest. The least over the four locked corners is
0.426 V at ss_cold (CI run), and the crossings run read at least 0.432 V, at
fs, 1.62 V, -40 C with low R and C (extracted cells). With high R and C at
that same point the room falls below 0.426 V: the room check run reads
0.377 V there (extracted cells), the least room at 20 uA of any run, and
full scale still holds there (0.084 % off). High R and C take about 55 mV
of room at both ss and fs, since the higher source resistors raise Y, and X
with it (section 6.6), and the fs process leaves about 50 mV less than ss
at the same R and C. A simple pfet mirror fits in this room as the
reference source: the start-up benches' mirror (section 4.5) brings the
output to 39.70 uA there (room check run), against 39.72 uA at ss_cold (CI
run). A stacked pfet cascode, which needs near 0.5 V, does not fit at the
cold corners. The room shrinks with a larger reference (section 4.10).

8. Code steps
=============

A code step disturbs ``out`` twice. When a group turns on, its cascode
drains, which sat near ``vss`` while the group was off, are charged from
``out`` within nanoseconds, and a smaller spike follows a turn-off. The units
of a group that was off also sit in their linear region, so switching them
moves charge onto G. After a step from code 0 to 7 the current stands 5.4 %
to 6.6 % high 10 us after the edge (model bench, CI run) and then settles with
the filter's time constant, Rf times C_G, about 0.35 ms at tt.

The table below gives both parts for the largest steps, code 0 to 7 and back,
and for a step of ``range`` (R) at code 7 each way, with ``out`` held at
1.0 V by an ideal source (codestep bench, curves run, extracted cells). The
code rises at 10 us, ``range`` rises 3 ms later and falls 3 ms after that,
and the code falls 3 ms later still. The spike charge is the charge of the
first microsecond after the edge, and the whole charge runs over the 3 ms
until the next edge. Both are taken against the final current, so a positive charge is sunk
from ``out`` beyond it. Peak and dip are the highest and lowest current after
the edge.

============== ======== ============ ============ ========= ========= ===============
Corner         Step     Spike (pC)   Whole (pC)   Peak (uA) Dip (uA)  Settling to 1 %
                                                                      (us)
============== ======== ============ ============ ========= ========= ===============
tt             0 to 7   4.00         849          1771      -56.2     627
tt             R 0 to 1 0.888        147          43.4      20.1      259
tt             R 1 to 0 -1.17        -291         40.1      6.35      256
tt             7 to 0   -0.227       -105         122       3.98      639
ss_cold        0 to 7   3.77         913          1519      -43.0     707
ss_cold        R 0 to 1 0.763        134          42.6      20.0      199
ss_cold        R 1 to 0 -0.966       -265         40.0      8.79      194
ss_cold        7 to 0   -0.200       -113         87.8      3.74      716
ff_hot         0 to 7   4.27         791          1818      -77.3     555
ff_hot         R 0 to 1 1.07         163          44.2      20.1      296
ff_hot         R 1 to 0 -1.46        -322         40.1      4.50      294
ff_hot         7 to 0   -0.254       -97.7        226       -38.1     566
ss_cold_lowrc  0 to 7   4.02         686          1399      -43.0     479
ss_cold_lowrc  R 0 to 1 0.905        124          43.0      20.0      226
ss_cold_lowrc  R 1 to 0 -1.28        -245         40.0      8.05      223
ss_cold_lowrc  7 to 0   -0.258       -85.0        87.8      3.80      489
============== ======== ============ ============ ========= ========= ===============

A front end fed from ``out`` must therefore allow 0.48 ms to 0.72 ms after a
code change, or 0.19 ms to 0.30 ms after a change of ``range``, before it
relies on the current, and must tolerate a spike of up to 1.8 mA lasting
nanoseconds, during which the sink briefly sources up to 77 uA. The function
bench, which holds each code for 1 ms, reads every code within 0.31 %, and
within 0.45 % with ``range`` high (section 4). The larger Cf of the
degenerated sink lengthened the settling from 0.37 ms to 0.55 ms in the first
sink to 0.48 ms to 0.72 ms.

9. Behavioural model
====================

9.1 Equations
-------------

A Verilog-A model of the sink, ``model/tusmi.va``, is compiled by
``make model`` with OpenVAF into ``build/model/tusmi.osdi``, which ngspice
loads as an OSDI device with the same ports as ``tusmi``. It stands in for the
transistors in records too long for CI. The output current is

   I = n (Iu + gmu V_G) (1 + go (V - 1.0)) k(V),   n = 1 + c0 + 2 c1 + 4 c2

where V is the output voltage, each c is a tanh step of its code pin about
``vdd``/2, 20 mV wide, and k(V) = tanh((V/vk)^mk)^(1/mk) is the headroom knee.
``range`` is read by the same step, and blends Iu and gmu into the low
range's Iu_low and gmu_low.
V_G is the voltage on an internal gate node behind Rf and C_G, driven by the
deviation of the reference current from the one it was fitted at, scaled so
that the output follows the reference as a mirror does. The reference pin is
a voltage vx with a slope rx, and ``vdd`` draws idd. The gate node holds
C_G + (8 - n) cu, because each unit that is off sits in its linear region and
adds cu of channel to G, and a charge qu n is moved onto it, so each unit that
turns on moves qu onto G and the output kicks high after a code step, as the
transistors do.

The output noise is the array's own white and flicker current noise, n/8 of
its code 7 value, plus a shared part from the cascode bias, (n/8)^2 of its
code 7 value, both times k(V)^2, plus the gate line's voltage noise times
n gmu. With ``range`` high the array's two parts take their own fitted
values, blended by the same step. The gate line's noise is the master's white and flicker voltage noise
at Y and Rf's 4kTR, both through the Rf and C_G low-pass.

9.2 Parameters from the block benches
-------------------------------------

The model bench (``benches/model/bench.py``) runs as a command bench of
``signoff/tusmi.toml`` at each corner. It runs the block benches below on the
same netlists as the rows, the four cells extracted from their layouts, with
the wiring capacitance of ``benches/tusmi_wired.spice`` on the top-level nets.
It fits the parameters with numpy and scipy, runs the model through the same
sources, and prints both.

=================== =========================================================
Block bench         Gives
=================== =========================================================
Whole sink          Iu, go, vk and mk from an output sweep at code 7, vx and
                    rx from a reference sweep, idd, and the transistors'
                    output noise that the model is compared with
Gate line           Rf from the bare filter, and C_G from the filter's pole
                    with the array's gates on G
Array, G held       gmu, the gates' capacitance, and the master's noise at Y
Array, G loaded     The array's own noise, with G fed through a noiseless Rf
                    and C_G, so that the bias noise coupled onto G through the
                    units' gate-drain capacitance is counted as in the sink
Array, code 0       cu and the shared noise, from the array and gate-line
                    benches run at code 0
Code step           qu, from the transistors' current 10 us after a step
                    from code 0 to 7
Array, range high   Iu_low, gmu_low and the low range's array and shared
                    noise, from the array benches run with ``range`` high
=================== =========================================================

The table below gives the fitted parameters from the model bench of the CI
run.

======================== ======= ======= ======= =============
Parameter                tt      ss_cold ff_hot  ss_cold_lowrc
======================== ======= ======= ======= =============
Iu (uA)                  5.010   5.005   5.013   5.006
go (%/V)                 0.038   0.071   0.029   0.085
vk (mV)                  182.9   183.6   189.6   149.5
mk                       1.610   1.821   1.437   1.583
gmu (uS)                 20.8    20.3    20.7    24.9
Rf (MOhm)                5.35    5.73    5.01    4.29
C_G (pF)                 65.0    72.5    57.9    58.2
Filter pole (Hz)         458     384     548     638
cu (pF)                  0.433   0.440   0.407   0.409
qu (fC)                  137     142     136     115
Array white noise (pA)   2.01    1.70    2.41    1.91
Array flicker exponent   0.842   0.843   0.842   0.844
Shared white noise (pA)  0.308   0.373   0.327   0.423
Y white noise (nV)       17.3    15.2    20.6    13.7
vx (V)                   1.028   1.194   0.830   1.140
rx (kOhm)                17.7    17.4    18.4    14.7
idd (uA)                 11.2    11.1    12.8    11.1
Iu_low (uA)              2.507   2.505   2.510   2.506
gmu_low (uS)             10.4    10.2    10.4    12.5
Array white, low (pA)    1.42    1.20    1.70    1.35
Shared white, low (pA)   0.346   0.319   0.407   0.304
======================== ======= ======= ======= =============

Noise densities are per rtHz. The model reads the transistors' 100 kHz noise
within 0.009 dB, their 1 kHz noise within 0.013 dB and their code-0 noise
within 0.006 dB at every corner, and with ``range`` high within 0.017 dB,
0.017 dB and 0.011 dB. Its full-scale current is the
transistors' own, because Iu is fitted there. The bench writes the
parameters as a ``.model`` card, ``model_params.spice``, in each corner's run
folder.

After a step from code 0 to 7 the transistors stand 5.4 % to 6.6 % high
10 us after the edge. The table below gives both currents 10 us, 100 us and
one gate-line time constant (Rf C_G, fitted) after the edge, and both 1 %
settling times, from the model bench of the CI run, and the ``model_step``
row, the largest difference of the three points as a share of full scale.
qu is fitted at 10 us, so the two agree there by construction, and the later
points test the decay through Rf and C_G. A model whose time constant were
twice too long passed the first two points (0.72 %) and failed at the third
(1.46 %) in a trial on the tt run's step deck.

=========================== ======= ======= ======= =============
Figure                      tt      ss_cold ff_hot  ss_cold_lowrc
=========================== ======= ======= ======= =============
Transistors, 10 us (uA)     42.460  42.203  42.743  42.688
Model, 10 us (uA)           42.461  42.203  42.743  42.688
Transistors, 100 us (uA)    41.916  41.781  42.036  41.886
Model, 100 us (uA)          41.917  41.781  42.040  41.888
Time constant (us)          348     415     290     249
Transistors, then (uA)      40.978  40.853  41.105  41.055
Model, then (uA)            40.981  40.855  41.110  41.058
Transistors, 1 % (us)       628     709     555     480
Model, 1 % (us)             630     710     557     481
``model_step`` (%)          0.0067  0.0035  0.0111  0.0061
=========================== ======= ======= ======= =============

9.3 Limits of the model
-----------------------

The model has no power-up, no code-step spike, no mismatch and no supply
dependence beyond the code thresholds. It takes the reference as given and
has no gate-line clamp, so it does not show the sink off without its
reference. It carries the slow kick after a code
step, but not the nanosecond spike of section 8. With ``range`` high it keeps
the range low's C_G, cu, qu, knee and go, and a change of ``range`` moves no
charge onto its gate node, so it does not show the range step of section 8. Its knee is fitted at code 7
and applied to every code. At 0 V it still sinks 2 mV / vk of its current,
because the output voltage is smoothed at zero over 4 mV, which is 1.1 % to
1.3 % with the vk of the table above.
Above 2 MHz it leaves out the array's parasitic poles (section 5).

10. Layout
==========

The macro ``tusmi`` is drawn by a klayout.db script that places the four
drawn cells as instances and draws only the wires that the top schematic
holds, reading each cell's pin positions from its labels. It is shown below
with met5 left out.

.. figure:: tusmi_layout.png

   The drawn macro: the core at the top right, the bias branch and the clamp
   left of the wiring channel, and the filter below.

The core's signal ports face a vertical channel on its left, and its ``out``
and code pins lie on the macro's right edge. Signal wires run on met2 in the
channels and on met3 across them. Each cell's supply pins reach met5 through
met4. A ``vss`` plate on met5 covers the whole macro, Cf and Cc included, so
a chip's met5 wire cannot couple onto ``x`` or the gate lines, and a ``vdd``
strip runs along the top edge. The size of each cell is given below.

================ =================== ==========
Cell             Size (um)           Area (um2)
================ =================== ==========
``tusmi``        232.8 x 349.3       81,329
``tusmi_core``   179.6 x 138.8       24,932
``tusmi_filter`` 212.2 x 187.5       39,793
``tusmi_bias``   40.2 x 46.3         1,862
``tusmi_clamp``  24.1 x 9.9          239
================ =================== ==========

The abstract is written from the macro's GDS by Magic's ``lef write -hide``,
after Magic's obstruction layers for met1 to met4 are painted over the whole
cell, so the abstract obstructs met1 to met4 over the whole macro and leaves
met5 to the ``vdd`` and ``vss`` pins. The pin check of ``make lef`` fails
where any of the four leaves part of the macro open.

The wiring between the cells adds the capacitance below to the top-level
nets. It is the macro's extraction less each cell's own (``make wires``), and
``benches/tusmi_wired.spice``, the top level that every testbench includes,
carries the same values, so every row sees the wiring.

======== ================================= ==================
Net      Joins                             Wiring capacitance
======== ================================= ==================
``iref`` core (``x`` and ``xg``), clamp    37.9 fF
``y``    core, bias branch, filter         24.3 fF
``g``    filter, core, clamp               99.2 fF
``cg``   bias branch, core                 8.7 fF
======== ================================= ==================

The core holds the 13 matched units (M1's four, M2 and the eight array units)
and their cascodes in two mirrored rows of 15 columns, with shorted dummies at
both ends. Each unit has one finger in the upper row and one at the mirrored
column of the lower row, so M1, M2, the always-on unit and every binary group
share the centroid in the middle. Each finger's source resistor is five
straight bars in the finger's own column beside its row, and its range
switch lies between the bars and the guard ring. Cc's four MIM tiles
lie in a row below the matched rows, and a ``vss`` plate on met3 covers every
matched gate alike, so every group has the same metal above its gates
(10.0 % met2 and 100 % met3, measured from the GDS). The gate lines ``y``,
``g`` and ``cg`` leave their buses on met2 to the left of the matched rows, so
no new wire runs over a matched gate.

.. figure:: tusmi_core_layout.png

   The drawn core, which holds the reference leg, the master and the array.

The bias branch's 1:4 pfet mirror is one row of five equal fingers in the
order B B A B B, with the diode finger A in the middle and a dummy at each
end, in one n-well. The feeder and the LVT diode stand in a second row with
their own dummies inside a guard ring. Their source resistors are the same
straight 22.4 um bars as the units', ten in series under the feeder and two
strings of five in parallel under the diode, so CG follows the drawn unit
sources with every bar's head included (114.0 kOhm and 28.5 kOhm by the kit's
model card, against 57.0 kOhm for a unit finger). The filter's Rf is 30
straight res_high_po_0p35 bars of 178.3 um joined by met1, beside Cf's nine
58.7 um tiles. The bars' heads make the drawn Rf 0.45 % higher than the
schematic's five merged resistors, 5.352 MOhm against 5.328 MOhm at tt (the
model bench of the CI run, and the same bench run with ``--schematic``). The clamp's two long
pfets share one n-well above its two nfets.

The figures of the drawn cells from the CI run are given below.

================ ============================ ====================== ===============
Cell             LVS, Magic and netgen        Wiring (extracted)     DRC
================ ============================ ====================== ===============
``tusmi``        154 devices and 8 ports      1,771 fF               no violation
``tusmi_core``   128 devices and 12 ports     1,225 fF               no violation
``tusmi_filter`` 14 devices and 3 ports       144 fF                 no violation
``tusmi_bias``   8 devices and 4 ports        61.6 fF                no violation
``tusmi_clamp``  4 devices and 4 ports        26.9 fF                no violation
================ ============================ ====================== ===============

DRC is the kit's KLayout deck and Magic's rules. No nwell, diffusion, tap,
poly, li1 or met1 lies under or across a MIM tile in any cell or in the macro
(the kit's rule capm.10). Neither deck that signoff runs has that rule, so
``make capm`` checks it in the form of the kit's full KLayout deck.
Extraction is of capacitance only, so the wiring resistance to each source
resistor is never simulated. Near 1 Ohm against 55.4 kOhm, it moves a finger's
current by under 0.01 % (hand estimate, TUSMI design notes, note 14).

11. Sign-off and open items
===========================

Six configurations sign the sink off. ``signoff/tusmi.toml`` is of kind
models and holds every locked row of section 4 and the project's own rows,
run on the four cells extracted from their layouts and joined through the
wired top level. ``signoff/core.toml``, ``signoff/bias.toml``,
``signoff/filter.toml`` and ``signoff/clamp.toml`` are of kind analog and
hold each cell's DRC, LVS and extraction with one row on that cell, the rest
of the sink simulated from its schematic. ``signoff/macro.toml`` is of kind
analog and lists the macro alone with its abstract. It holds the macro's DRC,
LVS, extraction and abstract, and ``macro_noise_100k`` on the whole macro's
extraction, wiring between the cells included. Their rows are given below,
from the CI run.

====================== ============================== ======= ======= ======= =============
Row                    Limit                          tt      ss_cold ff_hot  ss_cold_lowrc
====================== ============================== ======= ======= ======= =============
``core_fullscale``     -1.5 % to 1.5 %                0.198   0.099   0.272   0.114
``bias_fullscale``     -1.5 % to 1.5 %                0.201   0.100   0.273   0.116
``filter_noise_1k``    <= 30 pA/rtHz                  22.3    17.4    28.2    27.3
``clamp_threshold``    0.30 V to 0.70 V               0.514   0.519   0.474   0.519
``macro_noise_100k``   <= 6 pA/rtHz                   2.21    1.92    2.61    2.21
====================== ============================== ======= ======= ======= =============

In the CI run every row was met, both stretch rows included, and all six
configurations ended SIGNOFF PASS with every planted fault caught.

The planted faults follow the cells into layout. Each circuit fault patches
the cell's schematic and its layout script alike and rebuilds the GDS, so LVS
still matches and a row fails on its figure. Swapping the bias branch's pfet
mirror widths fails ``headroom`` (2.9 % to 7.1 %). Cf entered ten times too
small (each MIM plate 5.87 um long in place of 58.7 um) fails ``noise_1k_own``
on the transistors and ``model_in_1k`` on the model, up to 54.4 pA/rtHz, and
``filter_noise_1k`` in the filter's own configuration. With the units
degenerated its 100 kHz noise stays under 6 pA/rtHz, so the 100 kHz rows no
longer see it. Strapping the replica cascodes' gates to ``x`` in the core's
layout script fails LVS. The code bits inverted in the array's schematic and
its layout script alike leave one unit on at code 7. The noise, supply and
power-up benches then print 5.0 uA as the current that they check and no
further figure, so ``noise_iout``, ``supply_iout`` and ``powerup_iout``
fail. The gate-line clamp's instance left out of the top level and its wired
copy lets the hot native M3 hold the array on with ``iref`` at ``vss``,
which fails ``leakage`` (222 nA). The stopped fingers' range switches driven
from the second inverter of the range driver, in the array's schematic and
its layout script alike, open those fingers with ``range`` low, and
``fullscale`` reads -49.8 % to -49.9 %.

The open items are listed below.

- Neither DRC deck that signoff runs has the kit's rule capm.10, and
  ``make capm`` stands in for it (section 10).
- The saturation margins need each device's own figures, which extraction
  renumbers, so they are read on the schematic cells by the margins run. The
  replica and array drains are read on the extracted core through its
  flattened net names by the drain bench, and ``drain_match`` holds them.
- The sourcing twin ``tusmi_p`` is not built yet.
- The transmission-gate drop at a 0.45 V output has no testbench of its own
  and was not measured; the ``headroom`` row judges its effect. The
  off-state leakage into ``out`` is measured by the ``leakage`` bench and
  held by its row.
