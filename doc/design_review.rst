.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings on the TUSMI plan
.. ----------------------------------------------------------------------------

=========================
TUSMI design review
=========================

1. Findings
===========

The plan was reviewed before any design work by hand calculation from the
kit's model cards, and nothing was simulated in the review. A second reading of
the plan against the specification added finding 8. The table below gives each
failing case, its severity, the fix taken, and the run that covers it. The
runs are those of ``make test`` on the schematic with estimated wire loads,
at the corners named in the README's results table.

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
     - ``fullscale`` prints the smallest saturation margin in the master and
       bias branch, 269 mV at ss_cold. ``supply`` reads 10.9 uA at tt.
   * - 2
     - With only the added diode M4 above M1, M1's drain drifts with
       temperature away from the array drains, by enough to put M1 in the
       linear region at ff_hot and to break the output stack at ss_cold.
     - serious
     - Four copies of the array cascode, gated by CG, sit between M1 and M4,
       so M1's drain equals the array drains by construction.
     - ``fullscale`` prints V_Z - V_DA, within 2.1 mV at every corner, and the
       fullscale and headroom rows hold at every corner. The planted fault
       that gates these cascodes from X is caught by ``fullscale``.
   * - 3
     - A 20 um2 unit cannot meet the 100 kHz noise and the saturation rule
       together, because the kit's channel noise is near 4kT x 2.5 x gm and
       flicker noise is worst when cold.
     - serious
     - Units of W = 12 um, L = 8 um, and the noise budgeted at all three
       corners.
     - ``noise`` prints the per-block shares. ``noise_100k`` reads at most
       5.05 pA/rtHz (ff_hot), and ``loop_pm`` at least 57.6 degrees.
   * - 4
     - An LVT M3 with its body on ``vss`` puts X at 1.34 V to 1.45 V at
       ss_cold against a 1.62 V supply, leaving no room for a real
       reference source.
     - minor
     - M3 is an LVT in its own p-well with its body on Y, budgeted at
       ``vdd`` - 0.35 V.
     - ``fullscale`` prints the room at ``iref`` below ``vdd``, 0.370 V at
       ss_cold.
   * - 5
     - Power-up settling was computed for the gate voltage, while a 1 %
       current error needs 6.8 time constants.
     - minor
     - The filter's time constant is held under 360 us at ss_cold.
     - ``powerup`` reads at most 1.78 ms (ss_cold) against 3 ms.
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
       its last 100 us. The datasheet will state the settling time after a
       code step.
     - ``function_tt`` and ``function``, at most 0.30 % (ff_hot). The
       datasheet is not written yet and is on the pending list.
   * - 8
     - Noise, headroom, full scale and phase margin must hold on the
       extracted netlist, but the only configuration is of kind models, which
       judges schematics. A 50 Ohm source return in the drawn array, for
       example, would cost about 2.4 % at code 7 and still pass every row.
     - serious
     - Not built yet. A configuration of kind analog for ``tusmi_core``
       will run ``noise``, ``headroom``, ``fullscale`` and ``loop`` at the
       specification's limits and corners with the extracted core inside
       ``tusmi``, and will carry the layout fault.
     - None yet. The item stands on the pending list as
       ``tusmi_core_extracted``.
