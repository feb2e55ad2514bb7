.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings on the TUSMI plan
.. ----------------------------------------------------------------------------

=========================
TUSMI design review
=========================

1. Findings
===========

The plan was reviewed before any design work by hand calculation from the
kit's model cards, and nothing was simulated in the review. A second reading
of the plan against the specification added finding 8. Rows R1 to R10 come
from two later reviews, one of the first landed sink, run at its corners and
at further crossings of the ranges, and one of the layout plan, read against
signoff's help and the kit's Magic, netgen and KLayout files. Rows R11 to R15
come from the review of the signed-off sink, and rows D1 to D5 from the
review of the degeneration plan, which ran the schematic trial at the locked
corners and crossings before any cell was changed. Rows P1 to P4 are cases
that this project's own reading of that plan added before the cells were
changed. R16, and M1 to M5 from the review of the macro plan, were closed
when the macro was drawn, and R17 and R18 when the macro was characterised. Rows R19 to R24 come from the review of the degenerated sink,
which ran it at the four corners, at eight further corners and with a second
mismatch seed. N2 comes from the review of the second range's plan, which
worked its cases by hand from the kit's models and ran operating points, and
R25 to R29 from the review of the drawn macro, which reran the benches it
questioned on a copy. Row P5 is a case that this project's own runs found
while the range switches were sized. The table below
gives each failing case, its severity, the fix taken, and the run that covers
it. Rows 1 to 8 and R1 to R10 give the figures that their covering runs read
on the first drawn core, before the units were degenerated, and the same runs
on the present sink are in the README's results table. Rows R11 onwards give
the present sink's figures. The core is extracted from its layout unless the
entry says that the schematic core was run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - 1
     - A pfet diode at M3's drain leaves no room for the master's output leg
       at 1.62 V and -40 C, so M3 leaves saturation and the full scale
       collapses.
     - serious
     - M3's drain goes to ``vdd``. The bias branch takes its current from a
       feeder nfet on Y through a pfet mirror.
     - ``make margins`` (schematic core) gives M3 at least 847 mV and M2 at
       least 441 mV above V_dsat, and ``fullscale`` prints the bias branch's
       smallest margin, 268 mV at ss_cold. ``supply`` reads 10.9 uA at tt.
   * - 2
     - With only the added diode M4 above M1, M1's drain drifts with
       temperature away from the array drains, by enough to put M1 in the
       linear region at ff_hot and to break the output stack at ss_cold.
     - serious
     - Four copies of the array cascode, gated by CG, sit between M1 and M4,
       so M1's drain equals the array drains by construction.
     - ``make margins`` (schematic core) gives V_Z - V_DA within 2.1 mV at
       every corner, and the fullscale and headroom rows hold at every
       corner. The layout fault that gates these cascodes from X is caught
       by LVS.
   * - 3
     - A 20 um2 unit cannot meet the 100 kHz noise and the saturation rule
       together, because the kit's channel noise is near 4kT x 2.5 x gm and
       flicker noise is worst when cold.
     - serious
     - Units of W = 12 um, L = 8 um, and the noise budgeted at all three
       corners.
     - ``make shares`` (schematic core) prints the per-block shares.
       ``noise_100k`` reads at most 5.05 pA/rtHz (ff_hot), and ``loop_pm`` at
       least 71.7 degrees.
   * - 4
     - An LVT M3 with its body on ``vss`` puts X at 1.34 V to 1.45 V at
       ss_cold against a 1.62 V supply, leaving no room for a real
       reference source.
     - minor
     - M3 is an LVT in its own p-well with its body on Y, budgeted at
       ``vdd`` - 0.35 V.
     - ``fullscale`` prints the room at ``iref`` below ``vdd``, 0.369 V at
       ss_cold; that core's crossings reached 0.347 V, under the 0.35 V
       budget (R5).
   * - 5
     - Power-up settling was computed for the gate voltage, while a 1 %
       current error needs 6.8 time constants.
     - minor
     - The filter's time constant is held under 360 us at ss_cold.
     - ``powerup`` reads at most 1.78 ms (ss_cold) against 3 ms, and at most
       1.94 ms at the crossings.
   * - 6
     - No gate size gives a 10 mV transmission-gate drop with ``out`` at
       1.0 V at ss_cold.
     - minor
     - The 10 mV budget applies at a 0.45 V output only. The nfet follows at
       mid-rail, and the cascode's output resistance is in series.
     - ``headroom`` at every code and corner, at most 0.26 % (ss_cold).
   * - 7
     - A code step moves charge onto the gate line, near 10 % of the current
       for a step from code 0 to 7, decaying with the filter.
     - minor
     - The function bench holds each code for 1 ms and reads the current in
       its last 100 us. The datasheet states the settling time after a code
       step (section 8).
     - ``function_tt`` and ``function``, at most 0.30 % (ff_hot). The code
       step bench of ``make curves`` reads 0.37 ms to 0.55 ms to 1 % from
       code 0 to 7.
   * - 8
     - Noise, headroom, full scale and phase margin must hold on the
       extracted netlist, but the only configuration is of kind models, which
       judges schematics. A 50 Ohm source return in the drawn array, for
       example, would cost about 2.4 % at code 7 and still pass every row.
     - serious
     - The core is drawn. ``signoff/tusmi.toml`` gives it a layout key, so
       every row runs on the extracted core, and ``signoff/core.toml`` of
       kind analog judges its DRC, LVS and extraction and carries the
       layout fault.
     - Every row of ``signoff/tusmi.toml`` on the extracted core at four
       corners, and ``signoff run signoff/core.toml``. The strap's own
       resistance is not extracted, and design note 9 gives it by hand.
   * - R1
     - The Wilson loop falls to 52.8 degrees at ss, 1.62 V, -40 C with
       resistors and capacitors low, because a low MIM corner shrinks the
       first cut's 4.9 pF Cc while the second pole stays on gate
       capacitance.
     - serious
     - A fourth locked corner, ss_cold_lowrc, and Cc doubled to 9.8 pF.
     - ``loop_pm`` at least 71.7 degrees at the four corners and 71.6 at the
       fourteen crossings of ``make crossings`` (design notes 6 and 10).
   * - R2
     - A series voltage injection at M3's gate reads the phase margin 0.6 to
       0.75 degrees high.
     - minor
     - The loop bench injects a voltage and a current and combines them.
     - ``loop`` prints both, and the single injection reads 0.27 to 0.35
       degrees above the combined figure.
   * - R3
     - Benches that name devices of the core stop ngspice once the core is
       extracted, because its devices are renumbered, and so void the noise
       and full-scale rows.
     - serious
     - No bench that a row reads names a device of the core. Noise shares
       and the master's margins run on the schematic core through
       ``make shares`` and ``make margins``.
     - Every row of ``signoff/tusmi.toml`` measured on the extracted core.
       A probe of a net inside the core also failed there, a limit of
       signoff that stands on the pending list (design note 7).
   * - R4
     - By the review's hand estimate, each code step sends a current spike
       of 0.03 mA to 0.66 mA into ``out`` and settles to 1 % in about 50 us.
     - minor
     - The datasheet states the spike charge, the whole charge, the peak and
       the settling time of each edge at each corner (section 8).
     - The code step bench of ``make curves``, outside CI. It reads 3.7 pC
       to 4.9 pC in the first microsecond, peaks of 0.95 mA to 1.39 mA, and
       settling to 1 % in 0.37 ms to 0.55 ms rather than about 50 us,
       because the current stands 8 % to 11 % high after the step and
       settles with the filter. On the present sink the same bench reads
       3.77 pC to 4.27 pC, peaks of 1.40 mA to 1.82 mA and settling in
       0.48 ms to 0.72 ms (curves run, extracted cells), and the current
       stands 5.4 % to 6.6 % high 10 us after the step (model bench, CI
       run).
   * - R5
     - The reference pin leaves 0.37 V of room at ss_cold, too little for a
       stacked pfet cascode as the reference.
     - minor
     - The datasheet states the reference's compliance at each corner
       (section 7).
     - ``fullscale`` printed 0.369 V at ss_cold, and that core's crossings
       reached 0.347 V, under the 0.35 V budget. The present sink reads at
       least 0.426 V at the locked corners (ss_cold, CI run), 0.432 V at
       the crossings (design note 10) and 0.377 V at fs, 1.62 V, -40 C with
       high R and C (datasheet section 7).
   * - R6
     - A circuit fault in a drawn cell's schematic stops moving what the rows
       simulate once the core has a layout key.
     - serious
     - The circuit fault swaps the bias branch's pfet mirror widths, in a
       cell that stays schematic. The layout fault patches the layout script
       and rebuilds the GDS with ``make gds``, and ``make test`` builds the
       GDS first.
     - The faults check of ``signoff/tusmi.toml`` (caught by ``headroom``,
       4.2 % to 9.9 %) and of ``signoff/core.toml`` (caught by LVS).
   * - R7
     - A dummy whose drain is not on ``vss`` stays a real device and fails
       LVS.
     - serious
     - Every terminal of each dummy is on the source strap.
     - LVS in ``signoff/core.toml``, 59 devices and 11 ports matched.
   * - R8
     - M3's body can extract floating if its p-tap is more than about 1 um
       from its diffusion.
     - serious
     - The Y taps sit 0.3 um from M3's diffusion on three sides (design
       note 8).
     - LVS in ``signoff/core.toml``, and the extracted netlist shows every
       finger of M3 with its body on Y.
   * - R9
     - Without lvid the native M4 extracts as nfet_05v0_nvt, and no DRC rule
       notices.
     - minor
     - The layout script draws diffusion, poly, nsdm, lvtn, hvi and lvid for
       M4.
     - LVS in ``signoff/core.toml``, with M4 extracted as nfet_03v3_nvt.
   * - R10
     - The source strap's resistance is never simulated, and a strap fed
       from one end would spread the unit currents by 0.4 %.
     - minor
     - The strap is 2.8 um of met1 fed from the row's centre.
     - Design note 9, by hand: 11.7 uV of spread, 0.014 % of a unit.
   * - R11
     - ``noise`` prints its densities without looking at the operating
       point, and a sink that carries less current makes less noise: with
       the reference source at zero the row read 0.28 pA/rtHz, met.
     - serious
     - The bench takes an operating point first and prints no density unless
       the code-7 current lies within 2 % of 40 uA.
     - ``noise`` with ``Iref`` at zero stops at 0.152 uA and gives no value
       (design note 12). With the planted code-inversion fault it prints
       5.0 uA at every corner, which ``noise_iout`` fails (R19).
   * - R12
     - ``supply`` read 0.036 uA with no reference against 30 uA, met.
     - serious
     - The same operating-point check as R11.
     - ``supply`` with ``Iref`` at zero gives no value, and with the
       code-inversion fault ``supply_iout`` reads 5.0 uA and fails (R19).
   * - R13
     - ``powerup`` settles against its own last sample and accepts any final
       current over 20 uA, so a sink stuck at code 3 read 1.47 ms, met.
     - serious
     - The final current must lie within 2 % of 40 uA, and the late drift is
       limited; a check against the bench's own operating point would move
       with a stuck code.
     - ``powerup`` with ``code2`` held low stops at 20.04 uA and gives no
       value, and with the code-inversion fault ``powerup_iout`` reads 5.0 uA
       at every corner and fails (R19).
   * - R14
     - The model did not follow a code step: the transistors read 8.8 % high
       10 us after a step from code 0 to 7, and the model not at all.
     - serious
     - The model carries the charge that each switched unit moves onto G,
       and the capacitance that each off unit adds, both fitted from a code
       step bench at each corner.
     - The model bench reads the transistors 5.4 % to 6.6 % high 10 us
       after the step, and the own row ``model_step`` holds the model within
       1 % of full scale of them 10 us, 100 us and one gate-line time
       constant after it: at most 0.0111 % (ff_hot, CI run, design note
       11). The array's noise is scaled by the knee, and the model reads the
       code-0 noise within 0.006 dB.
   * - R15
     - Cc's tiles lay over the matched rows with a gap over one column of M1,
       so M1's gates were 89 % covered by metal and the array's 93 %, a
       systematic ratio error that no simulation sees.
     - serious
     - Cc beside the matched rows in the redrawn core, and every matched gate
       under the same metal.
     - Measured from the GDS, every group has 10.0 % of its gate area under
       met2 and 100 % under met3, and none under MIM (design note 14).
   * - D1
     - With degenerated units the worst 1 kHz noise is at ss, 1.62 V, 125 C,
       low R/C, where the filter pole sits near 1 kHz, so a larger Rf adds
       noise about as fast as it filters it; Cf larger by 2.1 fails the
       power-up row.
     - serious
     - Cf grows by 1.7 (tiles of 58.7 um), Rf stays; budgets of 30 pA/rtHz at
       the locked corners and 2.5 ms of power-up at ss_cold.
     - ``noise_1k`` reads 16.9 to 27.5 pA/rtHz and ``powerup`` 1.51 ms to
       2.45 ms at the four corners (CI run), and 28.4 pA/rtHz and 2.72 ms at
       worst in ``make crossings`` (design note 10).
   * - D2
     - With 20 kOhm under every unit, Y and X rise and the room at ``iref``
       falls to 0.22 V at ss_cold; a wider LVT M3 gains only 73 mV a decade
       of width.
     - serious
     - A native nfet_03v3_nvt M3 with its body on ``vss``.
     - The room at ``iref`` printed by ``fullscale``: 0.426 V at ss_cold,
       0.432 V at the worst crossing and 0.377 V at fs, 1.62 V, -40 C with
       high R and C, against 0.35 V.
   * - D3
     - A native M3 as wide as the LVT one keeps the array on with no
       reference when hot (1.83 % of full scale at sf, 125 C), because its
       threshold goes negative.
     - serious
     - M3 of w = 4 um, l = 0.9 um, sized from the no-reference case at the
       hot corners, and a row of the project's own, ``noref``, at most 1 %
       of full scale.
     - With M3 of w = 2.5 um and before the clamp (R20), ``noref`` read
       0.28 % to 0.75 % at the four corners and 0.94 % at worst in
       ``make crossings`` (sf, 1.62 V, 125 C). With the clamp it reads at
       most 0.032 % (CI run) and 0.273 % at the crossings.
   * - D4
     - Each unit needs I x Rs + V_dsat, so the output cascode has almost no
       V_DS at a 0.45 V output when hot, and the 0.35 V stretch row reads
       1.3 % to 2.2 % there.
     - moderate
     - The 0.45 V row is kept; units of larger W/L at the same area are
       tried for the stretch row, and each attempt is recorded.
     - With fingers of w = 8 um, l = 6 um over 55.4 kOhm, ``headroom_035``
       reads at most 0.81 % at the four corners, and 1.60 % at three hot
       crossings that no row judges; the attempts in design note 15.
   * - D5
     - res_high_po_0p35 bars read 1.02 % of ratio mismatch (3 sigma, 50
       samples, tt).
     - minor
     - res_high_po_0p69 at the same resistance.
     - ``ratio_mismatch`` reads 0.354 % on the schematic (mismatch run) and
       0.350 % on the extracted cells (CI run), 50 samples at tt.
   * - P1
     - One resistor under a unit of two fingers puts the unit's resistor on
       one side of the unit, so the resistors' centroid no longer follows
       the fingers' common centroid.
     - moderate
     - Every matched unit is two fingers of w = 6 um, each with its own
       41.6 kOhm resistor (l = 86.2 um), drawn in the finger's own column.
     - The fingers became w = 8 um over l = 112 um (D4). ``ratio_mismatch``
       reads 0.350 % (CI run), and LVS of the redrawn core in
       ``signoff/core.toml`` matches 128 devices, the range switches
       included.
   * - P2
     - The benches that print saturation margins ignore the drop across each
       unit's source resistor (the feeder read 226 mV where 108 mV is true
       at sf, 1.62 V, -40 C).
     - minor
     - ``margins.sp`` and ``fullscale.sp`` subtract each device's source
       voltage from its margin.
     - ``make margins`` (schematic core) gives at least 90 mV to every unit
       finger less its resistor drop at the four corners.
   * - P3
     - No deck that signoff runs checks capm.10, so a MIM tile over poly,
       diffusion or metal passes DRC.
     - serious
     - A KLayout check of capm.10 in the kit's full-deck form runs in
       ``make test`` on every drawn cell; a pending row says why it stands
       in.
     - ``make capm`` in ``make test`` finds no violation in the drawn core,
       and its unit tests plant shapes inside, across and outside a tile.
   * - P4
     - The extracted core had 0.35 pF from ``x`` to ``vss`` that no drawn
       shape explained, which flatters the loop margin.
     - minor
     - Magic counted the met4 strips over Cc's tiles as coupling to the
       bottom plate. One narrow met4 bar a tile leaves 34.1 fF (design
       note 14).
     - ``loop_pm`` reads at least 83.4 degrees at the four corners (CI
       run).
   * - R19
     - The sink's sign-off ended OPEN: with the code bits inverted the
       noise, supply and power-up benches quit ngspice with status 1, which
       signoff takes as no catch, as it documents.
     - serious
     - Each guarded bench prints the code-7 current that it checks first,
       always, and ends normally without its other figures on a sink off
       40 uA by 2 %; own rows ``noise_iout``, ``supply_iout`` and
       ``powerup_iout`` hold that current to 39.2 uA to 40.8 uA, and the
       code-inversion entries aim at them. ``make alive`` and the three
       'tool:' rows were removed.
     - ``signoff run signoff/tusmi.toml`` in the CI run ends SIGNOFF PASS,
       every fault caught; the current rows read 39.72 uA to 40.15 uA, the
       least where the start-up benches' pfet mirror gives less than 20 uA,
       and 5.0 uA under the fault (design note 16).
   * - R20
     - The native M3 held the array on with no reference when hot: 1.037 %
       of full scale with no reference source at sf, 1.98 V, 125 C, and
       221 nA (ff_hot) and 342 nA (sf, 1.98 V, 125 C) into ``out`` at 1.6 V
       at code 7 with ``iref`` at ``vss``.
     - serious
     - A clamp from G to ``vss`` driven by an inverter from X, in its own
       cell ``tusmi_clamp``. Bleeds from Y, two M3 in series and clamps on
       Y were run and failed (design note 17); a clamp on Y chattered with
       the loop. The crossings gained sf and fs at 1.98 V, 125 C, and the
       benches ``leakage`` and ``startup`` came in with their rows.
     - ``leakage`` reads at most 5.40 nA (ff_hot) against 10 nA, ``noref``
       at most 0.032 %, and ``startup_late`` at most 0.142 % with no drift,
       at the four corners in the CI run; the crossings in design note 10.
       The planted fault ``clamp_missing`` fails ``leakage``.
   * - R21
     - The array cascode's comment gave 0.12 V of V_DS at a 0.45 V output,
       less than remains at ff_hot.
     - minor
     - The comment in ``cells/tusmi_array.spice`` now gives the reason for
       the LVT cascode and no figure.
     - A comment has no run of its own; ``headroom`` reads 0.144 % at
       ff_hot in the CI run.
   * - R22
     - Each drawn finger resistor has five bar heads, 57.0 kOhm against the
       55.4 kOhm simulated, so CG sat 3 mV off the drawn unit sources while
       the bias branch was schematic.
     - minor
     - The bias branch's resistors are drawn as the same 22.4 um bars: ten
       in series under the feeder (114.0 kOhm by the kit's model card) and
       two strings of five in parallel under the diode (28.5 kOhm), so every
       resistor of the branch and of the units has the same heads.
     - ``signoff/bias.toml`` in the CI run: LVS matches 8 devices, and
       ``bias_fullscale`` reads 0.100 % to 0.273 %; every row of the sink's
       configuration simulates the extracted bias branch (design note 18).
   * - R23
     - The datasheet gave the extracted core's mismatch, where the
       specification's row is a schematic run at tt.
     - minor
     - The datasheet and README quote the row's own schematic run and give
       the extracted figure beside it.
     - ``signoff sim signoff/tusmi.toml mismatch --corner tt --schematic``
       reads 0.354 % (sigma 0.098 %, 50 samples); the CI run's extracted
       cells 0.350 %.
   * - R24
     - The power-up bench drives ``out`` at 1.0 V while ``vdd`` ramps from
       0 V, and the pins' junctions to ``vdd`` then conduct milliamperes.
     - minor
     - The datasheet gives absolute maximum ratings with ``out`` against
       ``vdd``, and the leakage bench reads the current into ``out`` with
       ``vdd`` at 0 V.
     - ``leakage`` reads 49.1 mA to 65.1 mA at 1.6 V and at most 194 nA at
       0.3 V with ``vdd`` at 0 V (CI run).
   * - R16
     - The core could not be connected from above: every signal pin was a
       0.2 um met1 square inside the cell, ``y``, ``g`` and ``cg`` lay under
       the ``vss`` plate and Cc, and ``x`` was the top metal over much of
       the core, with no abstract.
     - moderate
     - Every port of the core reaches its edge as a met2 or met3 pin at least
       1 um wide. The macro places the four cells, labels its eight ports at
       its edge, lays a met5 ``vss`` plate over the whole macro and a
       ``vdd`` strip along its top, and Magic writes its abstract with met1
       to met4 obstructed.
     - ``signoff/macro.toml`` in the CI run: the ``lef`` check passes (no
       metal outside a pin or obstruction, 8 pins, size), and ``make lef``
       finds every port on the boundary with ``vdd`` and ``vss`` on met5.
   * - M1
     - The full-scale bench printed the bias branch's margins from its
       devices and inner nets, which ngspice cannot find once the branch is
       extracted, so ``fullscale`` would give no value.
     - serious
     - The bias branch's margins moved to the margins bench, which runs on
       the schematic; the full-scale bench keeps the error and the room at
       ``iref``.
     - ``fullscale`` reads 0.098 % to 0.264 % on the extracted cells in the
       CI run; ``make margins`` gives the bias branch 143 mV to 416 mV.
   * - M2
     - The first leakage row read the always-on unit's own error at code 0,
       not leakage.
     - serious
     - The ``leakage`` row reads ``out`` at 1.6 V with ``iref`` held at
       ``vss``, code 7.
     - ``leakage`` reads 0.054 nA to 5.40 nA in the CI run, and 222 nA under
       the planted fault ``clamp_missing``.
   * - M3
     - MIM tiles straddled poly, diffusion and metal, and neither DRC deck
       that signoff runs has the kit's rule capm.10.
     - serious
     - No nwell, diff, tap, poly, li1 or met1 under or across a tile in any
       cell: Cc beside the matched rows, Rf's bars beside Cf.
       ``layout/capm_check.py`` checks the rule in ``make test``, and a
       'tool:' row in the pending list says why it stands in.
     - ``make capm`` finds no violation in the four cells and the macro in
       the CI run.
   * - M4
     - The abstract left met5 open over the MIM top plates of ``x`` and
       ``g``, so a chip's met5 wire across Cf would kick G, and supply pins
       under a met4 obstruction could not be reached.
     - moderate
     - A met5 plate on ``vss`` covers the whole macro, Cf and Cc included,
       and ``vdd`` and ``vss`` are met5 pins outside any obstruction.
     - The macro's abstract in the CI run has no met5 obstruction, its
       ``lef`` check passes, and ``make lef`` finds ``vdd`` and ``vss`` on
       met5 at the boundary.
   * - M5
     - With the top's wire loads gone, rows that list only the cells would
       join them with ideal wires.
     - moderate
     - The sink's configuration lists the four cells with their layouts, and
       its benches include ``benches/tusmi_wired.spice``, which adds the
       wiring capacitance that the macro's extraction gives between them
       (``make wires``). The macro's configuration runs ``macro_noise_100k``
       on the whole extraction.
     - CI run: every row of the sink's configuration simulates the four
       extracted cells, and ``macro_noise_100k`` reads 1.92 to 2.61 pA/rtHz,
       within 0.001 pA/rtHz of ``noise_100k``; ``tests/test_wires.py``
       checks that the loads stand only in ``tusmi_wiring``, which every
       bench that rebuilds the top level places.
   * - R17
     - Documents stated figures that no run made or that disagreed: the
       least room at ``iref`` as 0.369 V where the crossings read 0.347 V,
       a power-up current under 0.1 mA within 0.64 us where a rerun first
       fell under it at 1.28 us, a 5 mV gate drop and 62 deg in cell
       comments, the first review's code-step figures beside the run's,
       846 mV against 847 mV, and budgets quoted from a plan that the
       project does not hold.
     - minor
     - Every figure in the README, the datasheet, the design notes, this
       table and the cells' comments was read against its run and restated
       from it or removed. The budgets stand in a table of the design notes.
     - The CI, curves, characterization, shares, margins, clamp and
       crossings runs named beside each figure.
   * - R18
     - The datasheet gave no supply rejection, output impedance, drift,
       start-up with a late reference or a slow supply, off-state leakage,
       per-code error, reference range or pin capacitance.
     - minor
     - Characterization benches run by ``make characterize`` at the four
       locked corners (drift at tt), and own rows for a 1 ms supply ramp and
       a 10 us supply dip to 1.2 V beside the late reference and leakage
       rows. The datasheet gives each in sections 4.4 to 4.11, and an xschem
       symbol carries the ports.
     - Characterization run (supply rejection at most 1312 nA/V at 1 MHz,
       drift 2.2 ppm/K, room at ``iref`` 0.260 V at 30 uA at ss_cold);
       ``startup_ramp`` and ``startup_dip`` at most 0.068 % and 0.00022 % in
       the CI run; the symbol's pin order in ``make unittests``.
   * - N2
     - With ``range`` high the sink carries 20 uA by design, so every alive
       check against 40 uA prints no figure and fails its current row at
       every corner.
     - minor
     - Every row bench takes ``range`` as a parameter and compares with
       40 uA / (1 + range), taken from the parameter and not from the pin, and
       the low range has its own current row, ``noise_iout_low``.
     - The low range's rows met at the four corners in the CI run
       (``noise_iout_low`` 20.04 uA to 20.08 uA, ``fullscale_low`` 0.207 %
       to 0.378 %); deck tests run each guarded bench on a 20 uA stand-in
       sink in both ranges.
   * - R25
     - The ideal reference source has no compliance, so while the loop cannot
       take its current it lifts X, and with it M3's and the clamp's gates, to
       4.20 V in ``powerup``, 43.3 V in ``startup_ramp`` and 4.0 V in
       ``startup_dip`` at ss_cold.
     - minor
     - The power-up and start-up benches take the reference from a pfet mirror
       on the reference's supply (W = 160 um, L = 4 um, wider and longer than
       the review's 20 um by 2 um, which gave 1.5 % less than 20 uA at
       ss_cold), print X's highest and lowest value, and print no figure where
       X rises more than 0.3 V above ``vdd``.
     - CI run: X at most 1.20 V, ``powerup`` 2.45 ms and the start-up rows at
       most 0.142 % at ss_cold; deck tests void a figure with X 0.4 V above
       ``vdd`` and keep it at 0.25 V.
   * - R26
     - The supply rejection held the reference's 20 MOhm shunt on a quiet
       supply, which leaves out the 50 nA/V that it passes from a rippling
       ``vdd``, doubled by the mirror.
     - minor
     - The psrr bench runs again with the shunt on ``vdd``, and the datasheet
       gives both cases with the shunt's share stated.
     - Characterization run: 111 nA/V against 17.5 nA/V at 100 Hz at tt, and
       the two cases within 2 nA/V from 10 kHz up; known-answer test with a
       stand-in mirror (99.8 nA/V).
   * - R27
     - The pending row that said a net inside an extracted cell cannot be
       probed was not the tool's: signoff flattens the names
       (``xref_z1``), and only the dotted name stops ngspice.
     - moderate
     - A drain bench reads the four replica and eight array drains through
       the flattened names, and the own row ``drain_match`` holds their
       difference within 10 mV. It is a bench of its own and not part of
       ``fullscale``, because the bias branch's configuration runs
       ``fullscale`` with the core's schematic, where those names do not
       exist. The pending row is gone, and the design notes' note 7 is
       restated.
     - CI run: -3.91 mV to 1.22 mV on the extracted core, against -3.97 mV to
       1.15 mV on the schematic in the margins run; deck tests with both
       signs and a core without the nets.
   * - R28
     - The model's charge is fitted 10 us after the code step, and 100 us is
       a quarter of the gate line's time constant, so a model decaying twice
       too slowly passed the model-step row.
     - minor
     - The model bench also compares the two currents one fitted time
       constant after the step and prints both 1 % settling times, and
       ``model_step`` holds the worst of the three points.
     - CI run: ``model_step`` at most 0.0111 %, settling times within 2 us;
       a trial with Rf doubled read 0.72 % at 10 us and 100 us and 1.46 %
       with the third point.
   * - R29
     - The abstract obstructed met3 only to x = 212.2 um and met4 to 210.8 um
       of 232.8 um, so a router could run over the transmission gates, the
       code lines and ``out``.
     - minor
     - ``make lef`` paints Magic's obstruction layers for met1 to met4 over
       the whole macro before writing the abstract, and the pin check fails
       where any of the four leaves part of the macro open.
     - ``make lef`` in the CI run; the pin check's tests with a short met3
       obstruction, a wide setback at a pin and a garbled rectangle.
   * - P5
     - The range switches' gates sit on ``vdd``, and the first 4 um switches
       raised the supply rejection at 10 kHz from 37.3 nA/V to 81.6 nA/V at tt,
       because above the filter's corner the array's current follows the
       ripple on the switches while the loop corrects only M1's.
     - minor
     - The switches are 8 um wide, as wide as the unit finger, which keeps
       less than half of the rise and still fits the column.
     - Characterization run: 54.9 nA/V at 10 kHz at tt (37.7 nA/V before the
       switches), datasheet section 4.6.

