<!-- README.md    TUSMI programmable low-noise bias-current sink -->

# TUSMI

## 1. Description

TUSMI is a programmable low-noise bias-current sink for SKY130 at 1.8 V. It
sinks 5 uA x (code + 1) into its `out` pin from a 20 uA reference, set by a
3-bit code, with at most 6 pA/rtHz of output noise at 100 kHz at the 40 uA
full scale. The output works from 0.45 V to 1.6 V, the supply from 1.62 V to
1.98 V and the temperature from -40 C to 125 C. It is meant as the shared bias
source beside sensor front ends.

The sink is an improved Wilson mirror. The reference transistor M1 (four
units) carries four copies of the array's LVT cascode, so its drain sits at
the array's drain voltage at every corner, and the added diode M4 above them
equalises the two cascode sets. The native feedback device M3 drives the
master diode M2 from `vdd` and sets the gate line Y. A res_high_po and cap_mim_m3_1 filter
outside the loop passes Y to the array gate line G, and a wide-swing branch
fed from Y sets the cascode gates CG. Eight units of M1's own size, one always
on and groups of 1, 2 and 4 switched by transmission gates in their drain
paths, form the output. Each finger of every matched unit has its own
res_high_po resistor of 55.4 kOhm under its source, which lowers a unit's
transconductance to 20.8 uS at tt, so less of the gate lines' noise reaches
the output and the 1 kHz noise meets the specification's stretch limit.
While X is low, as with no reference, an inverter from X drives a clamp that
holds G at `vss`, so the sink is off without its reference even when hot,
where the native M3 still conducts.

With `range` high the sink gives 2.5 uA x (code + 1), 2.5 uA to 20 uA, from
the same 20 uA reference. Every finger of every matched unit has an nfet
switch between its source resistor and `vss`. With `range` high the switch
of one finger of each array unit opens, and every other switch, M1's and
M2's included, stays on, so every conducting finger sees the same series
resistance.

TUSMI is delivered as a hard macro, 232.8 um x 349.3 um, with its eight
ports at the edge, `vdd` and `vss` on met5, and an abstract written by Magic
(section 5).

The datasheet, `doc/datasheet.rst`, gives the characteristics at each corner,
the typical curves, each change from the classic Wilson mirror with its
reason, and the behavioural model. The model, `model/tusmi.va`, is Verilog-A
compiled with OpenVAF, and takes its parameters from transistor block benches
at each corner.

## 2. Block diagram

The signal path is shown below.

```
 iref ──► X ──(x, xg)──► M3 gate          M3 source ──► Y ──► Rf ──► G ──► 8 unit gates
          │  Cc                                         │             Cf
          M4 (added diode)                              ├──► M1 gates, M2 diode
          │                                             └──► bias feeder ──► wide-swing stack ──► CG
          4 cascodes (gate CG)                                                                  │
          │                                      array cascodes (gate CG) ◄─────────────────────┘
          M1, 4 units (gate Y)                   transmission gates (code0..2) ──► out
          │                                      unit sources ──► range switches ──► vss
          vss                                    X low ──► inverter ──► clamp on G to vss
```

Each block is one hand-written SPICE subcircuit under `cells/`, listed in the
table below.

| Cell           | Block                                                     |
|----------------|-----------------------------------------------------------|
| `tusmi`        | Top level: core, bias branch, filter, clamp; closes the loop |
| `tusmi_core`   | Reference leg, master and array, drawn as one core        |
| `tusmi_refleg` | M4, four replica cascodes, M1 (four units), held-on switches, Cc |
| `tusmi_master` | Native M3 (drain on `vdd`), the master diode M2, held-on switches |
| `tusmi_bias`   | Feeder on Y, 1:4 pfet mirror, wide-swing LVT diode        |
| `tusmi_filter` | Rf of 5 MOhm and Cf of 62 pF from Y to G                  |
| `tusmi_clamp`  | Inverter from X and an nfet holding G at `vss` while X is low |
| `tusmi_array`  | Eight units with cascodes, transmission gates, range switches and drivers |

## 3. Ports

The top cell `tusmi` has the ports below, in this order.

| Port    | Direction | Description                                      |
|---------|-----------|--------------------------------------------------|
| `iref`  | input     | Reference current, 20 uA into the pin            |
| `out`   | output    | Sink current, 5 uA x (code + 1) / (1 + range), 0.45 V to 1.6 V |
| `code0` | input     | Code bit 0, `vss` or `vdd`, switches 1 unit      |
| `code1` | input     | Code bit 1, switches 2 units                     |
| `code2` | input     | Code bit 2, switches 4 units                     |
| `range` | input     | High halves every unit's current                 |
| `vdd`   | supply    | 1.62 V to 1.98 V                                 |
| `vss`   | ground    |                                                  |

## 4. Results

The figures below come from `signoff run signoff/tusmi.toml`, the run that
`make test` makes in `.ci/run`, on a clean clone on 2026-12-25 (signoff 1.6c,
report in `build/signoff/tusmi/report.json`). Every row simulates the four
drawn cells extracted from their layouts, with capacitance only: the core,
the bias branch, the filter and the gate-line clamp. The decks join them
through `benches/tusmi_wired.spice`, which adds the wiring capacitance that
the macro's own extraction gives between the cells (section 5), so no block
of the sink is simulated from its schematic.
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high), ff_hot (1.98 V, 125 C, low) and ss_cold_lowrc (1.62 V,
-40 C, low). Headroom figures are the worst of codes 0 to 7.

| Row                  | Limit                       | tt     | ss_cold | ff_hot | ss_cold_lowrc | Verdict |
|----------------------|-----------------------------|--------|---------|--------|---------------|----------------------------------------|
| `noise_100k`         | <= 6 pA/rtHz                | 2.21   | 1.92    | 2.60   | 2.21          | met, extracted |
| `headroom`           | <= 1 %                      | 0.048  | 0.043   | 0.144  | 0.051         | met, extracted |
| `fullscale`          | -1.5 % to 1.5 %             | 0.198  | 0.098   | 0.264  | 0.114         | met, extracted |
| `ratio_mismatch`     | \|mean\| + 3 sigma <= 4 %   | 0.350  |         |        |               | met, extracted, 50 samples |
| `loop_pm`            | >= 55 deg                   | 84.8   | 85.9    | 83.4   | 83.6          | met, extracted |
| `supply`             | <= 30 uA                    | 11.2   |         |        |               | met, extracted |
| `function_tt`        | <= 1.5 %                    | 0.262  |         |        |               | met, extracted |
| `function`           | <= 1.5 %                    | 0.262  | 0.190   | 0.310  | 0.139         | met, extracted |
| `powerup`            | <= 3 ms                     | 2.03   | 2.45    | 1.67   | 1.51          | met, extracted |
| `model_noise`        | -1.5 dB to 1.5 dB           | -0.006 | -0.008  | -0.005 | -0.0002       | met, model against extracted |
| `noise_1k`           | <= 30 pA/rtHz               | 21.7   | 16.9    | 27.5   | 26.5          | stretch, met |
| `headroom_035`       | <= 1 %                      | 0.369  | 0.184   | 0.810  | 0.088         | stretch, met |
| `noise_1k_own`       | <= 30 pA/rtHz               | 21.7   | 16.9    | 27.5   | 26.5          | met, extracted (own row) |
| `model_in_100k`      | <= 6 pA/rtHz                | 2.21   | 1.92    | 2.60   | 2.21          | met, model (own row) |
| `model_in_1k`        | <= 30 pA/rtHz               | 21.7   | 16.9    | 27.5   | 26.5          | met, model (own row) |
| `model_step`         | <= 1 %                      | 0.0067 | 0.0035  | 0.0111 | 0.0061        | met, model against extracted (own row) |
| `model_noise_low`    | -1.5 dB to 1.5 dB           | 0.015  | 0.015   | 0.016  | 0.016         | met, model against extracted (own row) |
| `drain_match`        | -10 mV to 10 mV             | -1.92  | 1.22    | -3.91  | 0.66          | met, extracted (own row) |
| `noise_iout`         | 39.2 uA to 40.8 uA          | 40.08  | 40.04   | 40.11  | 40.05         | met, extracted (own row) |
| `noise_iout_low`     | 19.6 uA to 20.4 uA          | 20.06  | 20.04   | 20.08  | 20.05         | met, extracted (own row) |
| `supply_iout`        | 39.2 uA to 40.8 uA          | 40.08  | 40.04   | 40.11  | 40.05         | met, extracted (own row) |
| `powerup_iout`       | 39.2 uA to 40.8 uA          | 39.97  | 39.72   | 40.15  | 39.77         | met, extracted (own row) |
| `noref`              | <= 1 %                      | 0.0001 | 0.016   | 0.013  | 0.032         | met, extracted (own row) |
| `leakage_iout`       | 39.2 uA to 40.8 uA          | 40.08  | 40.04   | 40.11  | 40.05         | met, extracted (own row) |
| `leakage`            | <= 10 nA                    | 0.058  | 0.054   | 5.40   | 0.054         | met, extracted (own row) |
| `startup_iout`       | 39.2 uA to 40.8 uA          | 39.97  | 39.72   | 40.15  | 39.77         | met, extracted (own row) |
| `startup_late`       | <= 1.5 %                    | 0.059  | 0.142   | 0.010  | 0.001         | met, extracted (own row) |
| `startup_ramp_iout`  | 39.2 uA to 40.8 uA          | 39.97  | 39.72   | 40.15  | 39.77         | met, extracted (own row) |
| `startup_ramp`       | <= 1.5 %                    | 0.011  | 0.068   | 0.0013 | 0.0003        | met, extracted (own row) |
| `startup_dip_iout`   | 39.2 uA to 40.8 uA          | 39.97  | 39.72   | 40.15  | 39.77         | met, extracted (own row) |
| `startup_dip`        | <= 1.5 %                    | 1.5e-6 | 2.2e-4  | 1.1e-6 | 1.3e-7        | met, extracted (own row) |
| `fullscale_low`      | -1.5 % to 1.5 %             | 0.291  | 0.207   | 0.378  | 0.247         | met, extracted (own row) |
| `function_low`       | <= 1.5 %                    | 0.374  | 0.323   | 0.446  | 0.280         | met, extracted (own row) |
| `headroom_low`       | <= 1 %                      | 0.045  | 0.031   | 0.144  | 0.037         | met, extracted (own row) |
| `noise_100k_low`     | <= 6 pA/rtHz                | 1.58   | 1.37    | 1.86   | 1.57          | met, extracted (own row) |
| `ratio_mismatch_low` | \|mean\| + 3 sigma <= 4 %   | 0.491  |         |        |               | met, extracted, 50 samples (own row) |

The specification's `ratio_mismatch` row is a schematic run at tt: `signoff
sim signoff/tusmi.toml mismatch --corner tt --schematic` read 0.354 %
(sigma 0.098 %, 50 samples) on the same cells, and 0.556 % (sigma 0.127 %)
with `range` high.

The project's own rows hold the 1 kHz stretch limit as a binding row now that
it is met, the model's own noise at both frequencies, the code-7 current that
each guarded bench checks before its other figures (the `_iout` rows), the
output with no reference source (the 20 MOhm shunt kept) against 1 % of full
scale, the current into `out` at 1.6 V with `iref` held at `vss` against
10 nA, the output 3 ms after a reference that arrives 1 ms after the
supply, after a 1 ms ramp of supply, reference and code bits, and after a
10 us dip of the supply to 1.2 V, each against 1.5 %, and the model's current
10 us, 100 us and one gate-line time constant after a code step from 0 to 7
against the transistors' to 1 % of full scale. The start-up benches take
the reference from a pfet mirror on the reference's supply and print no
figure where X rises more than 0.3 V above `vdd`. The gate-line clamp
(`tusmi_clamp`) holds the off-state rows, and the design notes, note 17,
give its choice and the attempts that failed. `drain_match` holds the mean
replica drain V_Z within 10 mV of the mean array drain V_DA, read by the
drain bench on the extracted core through its flattened net names. The rows
ending in `_low` apply the specification's limits to 2.5 uA x (code + 1)
with `range` high, each on the same deck with the range as a parameter, and
`noise_iout_low` and `model_noise_low` are that range's current and model
rows. The full-scale bench prints the room at `iref` from the same run.
Every saturation margin, the bias branch's included, names devices of drawn
cells, which extraction renumbers, so the margins come from `make margins`
on the schematic cells, run on the same cells the same day. Every
saturation margin is taken less the drop across its device's source
resistor. They are given in the table below.

| Figure                                   | Netlist   | tt     | ss_cold | ff_hot | ss_cold_lowrc |
|------------------------------------------|-----------|--------|---------|--------|---------------|
| Room at `iref` below `vdd` (V)           | extracted | 0.772  | 0.426   | 1.151  | 0.481         |
| Smallest bias-branch margin (mV)         | schematic | 416    | 143     | 415    | 180           |
| V_Z - V_DA (mV)                          | extracted | -1.92  | 1.22    | -3.91  | 0.66          |
| V_Z - V_DA (mV)                          | schematic | -1.98  | 1.15    | -3.97  | 0.60          |
| Array drain V_DA (V)                     | schematic | 0.373  | 0.334   | 0.424  | 0.298         |
| Smallest array unit margin (mV)          | schematic | 116    | 91      | 142    | 91            |
| Smallest M1 finger margin (mV)           | schematic | 114    | 92      | 138    | 92            |
| M3 margin V_DS - V_dsat (mV)             | schematic | 881    | 652     | 1111   | 698           |
| M2 margin V_DS - V_dsat (mV)             | schematic | 558    | 637     | 461    | 629           |
| Largest closed range switch (Ohm)        | schematic | 95     | 93      | 115    | 93            |

The model rows compare the Verilog-A model, fitted at each corner by the
model bench from transistor block benches of the same run, with the
transistors.

Each drawn cell and the macro have their own configuration of kind analog,
and each ended SIGNOFF PASS in the same CI run with zero DRC errors and an
LVS match. Their rows and figures are given in the table below.

| Configuration        | Cell           | LVS                        | Row                                    | tt    | ss_cold | ff_hot | ss_cold_lowrc |
|----------------------|----------------|----------------------------|----------------------------------------|-------|---------|--------|---------------|
| `signoff/core.toml`  | `tusmi_core`   | 128 devices, 12 ports match | `core_fullscale`, -1.5 % to 1.5 %     | 0.198 | 0.099   | 0.272  | 0.114         |
| `signoff/bias.toml`  | `tusmi_bias`   | 8 devices, 4 ports match   | `bias_fullscale`, -1.5 % to 1.5 %      | 0.201 | 0.100   | 0.273  | 0.116         |
| `signoff/filter.toml`| `tusmi_filter` | 14 devices, 3 ports match  | `filter_noise_1k`, <= 30 pA/rtHz       | 22.3  | 17.4    | 28.2   | 27.3          |
| `signoff/clamp.toml` | `tusmi_clamp`  | 4 devices, 4 ports match   | `clamp_threshold`, 0.30 V to 0.70 V    | 0.514 | 0.519   | 0.474  | 0.519         |
| `signoff/macro.toml` | `tusmi`        | 154 devices, 8 ports match | `macro_noise_100k`, <= 6 pA/rtHz       | 2.21  | 1.92    | 2.61   | 2.21          |

A cell's own row simulates that cell extracted and the rest of the sink from
its schematic, except the macro's, which simulates the whole macro's
extraction, wiring between the cells included. The macro's configuration
also passes signoff's abstract check (cover, 8 pins, size).

Planted faults follow the cells into layout. Each circuit fault patches the
cell's schematic and its layout script alike and rebuilds the GDS, so LVS
still matches and a row fails on its figure. The bias mirror's widths
swapped fail `headroom` (2.9 % to 7.1 %). Cf entered ten times too small
fails `noise_1k_own` on the transistors and `model_in_1k` on the model (up to
54.4 pA/rtHz), and `filter_noise_1k` in the filter's own configuration. The
code bits inverted in the array's schematic and layout script alike leave one
unit on at code 7. The noise, supply and power-up benches print the code-7
current that they check before any other figure and stop there on such a
sink, so `noise_iout`, `supply_iout` and `powerup_iout` read 5.0 uA and catch
it. The clamp's instance left out of the top level and its wired copy lets
the hot native M3 hold the array on, which `leakage` catches (222 nA). The
stopped fingers' range switches driven from the second inverter of the range
driver, in the array's schematic and layout script alike, open those fingers
with `range` low, which `fullscale` catches (-49.8 % to -49.9 %). The
replica cascodes' gates strapped to `x` in the core's layout script fail LVS.
Every fault was caught in the CI run, and `make test` prints the open items
after the verdicts.

`make crossings` ran the sink's benches at sixteen further corners of the
ranges. Its figures are in `doc/design_notes.rst`, notes 10 and 17.

`make characterize` runs the characterization benches on the extracted cells
at the four locked corners, outside CI: supply current and rejection, with
the reference's shunt on a quiet supply and on `vdd`, output impedance and
capacitance, drift over temperature at tt, the current at every code in both
ranges, the reference range from 10 uA to 30 uA, and the integrated noise in
both ranges. The datasheet gives their figures (sections 4.4 to 4.11), with
plots of supply rejection, output impedance and drift.

An xschem symbol, `xschem/tusmi.sym`, carries the eight ports in the order
of the subcircuit. `make unittests` netlists the test schematic
`xschem/tusmi_tb.sch` with xschem in batch mode and fails if the instance's
pins differ from the `.subckt tusmi` line of `cells/tusmi.spice`. A deck that
uses the symbol includes `cells/tusmi.spice` and the cells itself.

## 5. Layout

The macro `tusmi` is drawn by `layout/tusmi.py`, which places the four drawn
cells as instances and draws only the wires that `cells/tusmi.spice` holds,
reading each cell's pin positions from its labels. It is shown below
(`doc/tusmi_layout.png`, made by `layout/plot_layout.py`, met5 left out).

![Drawn macro](doc/tusmi_layout.png)

The core stands at the top right with its signal ports facing a vertical
channel on its left, and its `out` and code pins on the macro's right edge.
The bias branch and the clamp stand left of the channel, and the filter
below all three with a horizontal channel above it. Signal wires run on met2
in the channels and on met3 across them. Each cell's supply pins reach met5
through met4, where a `vss` plate covers the whole macro, Cf and Cc included,
and a `vdd` strip runs along the top edge. Each cell is a klayout.db script
under `layout/`, drawing with the rectangle, contact and finger primitives of
`layout/draw.py`, and the table below gives its size.

| Cell           | Script                   | Size (um)       | Area (um2) |
|----------------|--------------------------|-----------------|------------|
| `tusmi`        | `layout/tusmi.py`        | 232.8 x 349.3   | 81,329     |
| `tusmi_core`   | `layout/tusmi_core.py`   | 179.6 x 138.8   | 24,932     |
| `tusmi_filter` | `layout/tusmi_filter.py` | 212.2 x 187.5   | 39,793     |
| `tusmi_bias`   | `layout/tusmi_bias.py`   | 40.2 x 46.3     | 1,862      |
| `tusmi_clamp`  | `layout/tusmi_clamp.py`  | 24.1 x 9.9      | 239        |

The ports of the macro are given below, in um from its lower-left corner as
the abstract `build/lef/tusmi.lef` gives them. Every port touches the
macro's boundary (`layout/lef_pins.py`, run by `make lef`).

| Port    | Layer | Edge   | Pin (x1, y1) to (x2, y2)          |
|---------|-------|--------|-----------------------------------|
| `iref`  | met2  | top    | (51.2, 348.3) to (52.2, 349.3)    |
| `out`   | met2  | right  | (231.8, 299.8) to (232.8, 300.8)  |
| `code0` | met2  | right  | (231.0, 284.4) to (232.8, 285.4)  |
| `code1` | met2  | right  | (231.0, 288.4) to (232.8, 289.4)  |
| `code2` | met2  | right  | (231.0, 292.4) to (232.8, 293.4)  |
| `range` | met2  | right  | (231.0, 296.4) to (232.8, 297.4)  |
| `vdd`   | met5  | top    | (0, 345.3) to (232.8, 349.3)      |
| `vss`   | met5  | all but the top | (0, 0) to (232.8, 343.3) |

The `lef` target paints Magic's obstruction layers for met1 to met4 over the
whole macro before `lef write -hide`, and leaves met5 to the two supply pins,
so a chip routes no wire over the loop node `x`, the gate lines, the code
lines or `out`. `layout/lef_pins.py` fails where any of met1 to met4 leaves
part of the macro open, apart from the setback that Magic leaves beside a
pin of the same layer. The wiring between the cells adds
the capacitance below to the top-level nets, the macro's extraction less each
cell's own (`make wires`). They stand once, in the subcircuit
`tusmi_wiring` of `benches/tusmi_wired.spice`, the copy of the top level that
every bench includes, because the sink's configuration lists the four cells
and not the macro.

| Net    | Joins                          | Wiring capacitance |
|--------|--------------------------------|--------------------|
| `iref` | core (`x`, `xg`), clamp        | 37.9 fF            |
| `y`    | core, bias branch, filter      | 24.3 fF            |
| `g`    | filter, core, clamp            | 99.2 fF            |
| `cg`   | bias branch, core              | 8.7 fF             |

The 99.2 fF on `g` adds 0.15 % to C_G (65.0 pF at tt), and the met5 plate over Cf's met4
top-plate bars is part of it.

The core holds the 13 matched units in two mirrored rows of 15 columns, with
shorted dummies at both ends, so M1, M2, the always-on unit and every binary
group share the centroid in the middle. Each finger's source resistor is five
straight bars in its own column. Cc's four MIM tiles lie below the matched
rows, and a `vss` plate on met3 covers every matched gate alike. Each
finger's range switch lies between its resistor bars and the guard ring,
drawn alike for every finger, and the range driver stands with the code
bits' drivers. The bias
branch's 1:4 pfet mirror is one row of five equal fingers (B B A B B) with a
dummy at each end, and its source resistors are drawn as the same 22.4 um
bars as the units', so CG follows the drawn unit sources, bar heads included.
The filter's Rf is 30 straight res_high_po_0p35 bars beside Cf's nine
58.7 um tiles. The drawn core alone is shown below
(`doc/tusmi_core_layout.png`).

![Drawn core](doc/tusmi_core_layout.png)

Each cell and the macro have their own configuration of kind analog, which
judges DRC (the kit's KLayout deck and Magic), LVS and extraction, with one
row on that block. Neither DRC deck has the kit's rule capm.10 (no nwell,
diff, tap, poly, li1 or met1 under or across a MIM tile), so `make capm`
checks it on every GDS in `build/gds`, and the pending list says why it
stands in. Extraction is of capacitance only, so the resistance of the wiring
to each source resistor is given by hand in the design notes (note 14).

## 6. Use

The make targets below cover the project.

| Target             | Does                                                                      |
|--------------------|---------------------------------------------------------------------------|
| `make sim`         | Function bench at tt on the extracted cells, each code's current          |
| `make gds`         | Draws the four cells and the macro into `build/gds/`                      |
| `make lef`         | Writes the macro's abstract `build/lef/tusmi.lef` with Magic and checks its pins |
| `make wires`       | Extracts the macro and its cells and prints the wiring capacitance between the cells |
| `make model`       | Compiles the model into `build/model/tusmi.osdi`                          |
| `make model-check` | Checks the model's current and noise against its own equations            |
| `make unittests`   | Tests of the measurement code: the model bench, the capm.10 check, the abstract's pin check, the wiring capacitance, the symbol's pin order, the row, start-up, leakage, clamp, code-step, drain and characterization decks with known-answer cells in both ranges |
| `make test`        | What CI runs: GDS, abstract, model, tests, signoff run on each configuration |
| `make curves`      | Datasheet benches and the model bench at the four corners, outside CI     |
| `make characterize`| Characterization benches at the four corners, outside CI                  |
| `make plots`       | Draws the datasheet's curves and the layout view in `doc/` from those runs |
| `make shares`      | Noise shares by block at the four corners, schematic cells                |
| `make margins`     | Replica drain, saturation margins and range switches in both ranges, schematic cells |
| `make capm`        | The kit's rule capm.10 on every GDS in `build/gds`                        |
| `make clamp`       | The gate-line clamp alone: threshold and currents at the four corners     |
| `make crossings`   | Sink benches at sixteen crossings of the ranges, outside CI               |

`make sim CORNER=ss_cold` runs the function bench at another corner of
`signoff/tusmi.limits.toml`. Design notes are in `doc/design_notes.rst`, and
the design review table in `doc/design_review.rst`.

## 7. Tools

The project needs the tools below on `PATH`, and the SKY130 kit (sky130A)
under `PDK_ROOT`.

| Tool                          | Use                                              |
|-------------------------------|--------------------------------------------------|
| `signoff`                     | Sign-off of every configuration in `signoff/`    |
| ngspice 45                    | Every bench through `signoff`, and directly for the model check and the runner's tests |
| OpenVAF                       | Compiles the Verilog-A model to OSDI             |
| Magic, netgen, KLayout        | DRC, LVS and extraction through `signoff`; Magic also writes the abstract |
| Python 3 with `klayout`       | The layout scripts and their views               |
| Python 3 with numpy and scipy | The model bench's fits and their tests           |
| Python 3 with matplotlib      | The datasheet's curves                           |
| xschem                        | Netlists the symbol's test schematic             |
| GNU make                      | The targets above                                |

`.ci/run` installs make with apt, and the `klayout`, numpy and scipy modules
with pip, where the machine lacks them. `make test` installs numpy and scipy
and `make plots` installs matplotlib the same way.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.
