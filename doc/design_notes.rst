.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
TUSMI design notes
=========================

Each failure met while the first transistor-level sink was brought up is kept
here with its cause and its fix, or with the reason that it stands. Figures are
from the schematic with estimated wire loads, run by ``signoff sim`` or by the
``make test`` run named in the README.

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

``noise_1k`` reads 80.7 pA/rtHz at tt, 76.3 at ss_cold and 83.6 at ff_hot
against 30. The per-block shares at 1 kHz, taken with the noise bench's own
share code on a copy that reads the 1 kHz point, are given in the table below
(tt, pA/rtHz).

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
0.24 mm2 of cap_mim_m3_1), or a faster start-up path around Rf. Neither is in
the first cut. The row is a stretch row, so it gates nothing, and it stands on
the pending list with its figure.

3. Bias branch noise over its budget
====================================

The plan gave cascodes, gates and the bias branch 0.5 pA/rtHz together at
100 kHz. The bias branch alone gives 1.68 pA/rtHz at tt, 2.15 at ss_cold and
1.52 at ff_hot. Its noise reaches the output through CG and the array
cascodes, and the pfet mirror of the feeder multiplies the feeder's noise
current by four. The total still meets ``noise_100k`` at every corner (worst
5.05 pA/rtHz at ff_hot against 6), so no change was made in this cut. A
filter on CG, or a smaller mirror ratio with a larger feeder, is the way to
recover the plan's margin when the core is drawn.

4. Output noise at ff_hot over its plan budget
==============================================

The plan budgeted 4.4 pA/rtHz at ff_hot, and the first cut gives 5.05
pA/rtHz there, with the array at 4.68, the filter at 1.08 and the bias
branch at 1.52. The array's share is near its budget, and the excess comes
from the bias branch (note 3) and from the filter, whose resistance is lowest
at ff_hot. The row holds with 16 % margin, which the extracted core must keep.

5. Loop margin and drain voltage against the plan
=================================================

The plan sized Cc at 8 pF to 12 pF for 60 degrees of phase margin. The first
cut uses 4.9 pF (two 35 x 35 um MIM pieces) and gives 59.5 degrees at tt,
60.5 at ss_cold and 57.6 at ff_hot, so it is under the plan's design target
at ff_hot and meets the specification's 55 degrees at every corner. The
margin at ff_hot is small for an extracted core, and Cc is the first value to
raise if extraction lowers it.

The plan put the array drain V_DA between 0.2 V and 0.3 V. It reads 0.231 V
at tt and 0.291 V at ff_hot, but 0.182 V at ss_cold, below the plan's range.
The units still hold the headroom row there (0.26 % at worst), so the bias
branch was kept as it is. Its cause was not traced in this cut.

Two plan budgets have no bench yet and were not measured in this cut: the
off-state leakage into ``out`` (10 nA at ff_hot with ``out`` at 1.6 V) and the
transmission-gate drop (10 mV at a 0.45 V output and 20 uA).
