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
res_high_po resistor of 54 kOhm under its source, which lowers a unit's
transconductance to 20.8 uS at tt, so less of the gate lines' noise reaches
the output and the 1 kHz noise meets the specification's stretch limit.
While X is low, as with no reference, an inverter from X drives a clamp that
holds G at `vss`, so the sink is off without its reference even when hot,
where the native M3 still conducts.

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
          │
          vss                                    X low ──► inverter ──► clamp on G to vss
```

Each block is one hand-written SPICE subcircuit under `cells/`, listed in the
table below.

| Cell           | Block                                                     |
|----------------|-----------------------------------------------------------|
| `tusmi`        | Top level: core, bias branch, filter, clamp; closes the loop |
| `tusmi_core`   | Reference leg, master and array, drawn as one core        |
| `tusmi_refleg` | M4, four replica cascodes, M1 (four units), Cc            |
| `tusmi_master` | Native M3 (drain on `vdd`) and the master diode M2        |
| `tusmi_bias`   | Feeder on Y, 1:4 pfet mirror, wide-swing LVT diode        |
| `tusmi_filter` | Rf of 5 MOhm and Cf of 62 pF from Y to G                  |
| `tusmi_clamp`  | Inverter from X and an nfet holding G at `vss` while X is low |
| `tusmi_array`  | Eight units with cascodes, transmission gates and drivers |

## 3. Ports

The top cell `tusmi` has the ports below, in this order.

| Port    | Direction | Description                                      |
|---------|-----------|--------------------------------------------------|
| `iref`  | input     | Reference current, 20 uA into the pin            |
| `out`   | output    | Sink current, 5 uA x (code + 1), 0.45 V to 1.6 V |
| `code0` | input     | Code bit 0, `vss` or `vdd`, switches 1 unit      |
| `code1` | input     | Code bit 1, switches 2 units                     |
| `code2` | input     | Code bit 2, switches 4 units                     |
| `vdd`   | supply    | 1.62 V to 1.98 V                                 |
| `vss`   | ground    |                                                  |

## 4. Results

The figures below come from `signoff run signoff/tusmi.toml` and
`signoff run signoff/core.toml`, the runs that `make test` makes in `.ci/run`,
on 2026-12-25 (signoff 1.6c, reports in `build/signoff/tusmi/report.json` and
`build/signoff/core/report.json`). Every row simulates the core extracted from
its layout, with capacitance only, inside the sink, while the bias branch, the
filter and the gate-line clamp stay schematic with estimated wire loads.
signoff prints such a row as "met on the schematic" because three of the four
cells are not drawn.
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high), ff_hot (1.98 V, 125 C, low) and ss_cold_lowrc (1.62 V,
-40 C, low). Headroom figures are the worst of codes 0 to 7.

| Row              | Limit             | tt    | ss_cold | ff_hot | ss_cold_lowrc | Verdict         |
|------------------|-------------------|-------|---------|--------|---------------|-----------------|
| `noise_100k`     | <= 6 pA/rtHz      | 2.21  | 1.92    | 2.61   | 2.21          | met, extracted  |
| `headroom`       | <= 1 %            | 0.048 | 0.040   | 0.144  | 0.049         | met, extracted  |
| `fullscale`      | -1.5 % to 1.5 %   | 0.198 | 0.099   | 0.272  | 0.115         | met, extracted  |
| `ratio_mismatch` | mean + 3 sigma <= 4 % | 0.327 |     |        |               | met, extracted, 50 samples |
| `loop_pm`        | >= 55 deg         | 84.8  | 86.0    | 83.5   | 83.7          | met, extracted  |
| `supply`         | <= 30 uA          | 11.3  |         |        |               | met, extracted  |
| `function_tt`    | <= 1.5 %          | 0.260 |         |        |               | met, extracted  |
| `function`       | <= 1.5 %          | 0.260 | 0.189   | 0.317  | 0.138         | met, extracted  |
| `powerup`        | <= 3 ms           | 2.02  | 2.42    | 1.66   | 1.49          | met, extracted  |
| `model_noise`    | -1.5 dB to 1.5 dB | -0.006 | -0.008 | -0.005 | -0.0005       | met, model against extracted |
| `noise_1k`       | <= 30 pA/rtHz     | 21.8  | 17.0    | 27.7   | 26.6          | stretch, met    |
| `headroom_035`   | <= 1 %            | 0.369 | 0.187   | 0.807  | 0.089         | stretch, met    |
| `noise_1k_own`   | <= 30 pA/rtHz     | 21.8  | 17.0    | 27.7   | 26.6          | met, extracted (own row) |
| `model_in_100k`  | <= 6 pA/rtHz      | 2.21  | 1.91    | 2.61   | 2.21          | met, model (own row) |
| `model_in_1k`    | <= 30 pA/rtHz     | 21.8  | 17.0    | 27.6   | 26.6          | met, model (own row) |
| `noise_iout`     | 39.2 uA to 40.8 uA | 40.08 | 40.04  | 40.11  | 40.05         | met, extracted (own row) |
| `supply_iout`    | 39.2 uA to 40.8 uA | 40.08 | 40.04  | 40.11  | 40.05         | met, extracted (own row) |
| `powerup_iout`   | 39.2 uA to 40.8 uA | 40.08 | 40.04  | 40.11  | 40.05         | met, extracted (own row) |
| `noref`          | <= 1 %            | 0.0001 | 0.016  | 0.013  | 0.032         | met, extracted (own row) |
| `leakage_iout`   | 39.2 uA to 40.8 uA | 40.08 | 40.04  | 40.11  | 40.05         | met, extracted (own row) |
| `leakage`        | <= 10 nA          | 0.058 | 0.054   | 5.40   | 0.054         | met, extracted (own row) |
| `startup_iout`   | 39.2 uA to 40.8 uA | 40.08 | 40.04  | 40.11  | 40.05         | met, extracted (own row) |
| `startup_late`   | <= 1.5 %          | 0.055 | 0.135   | 0.009  | 0.001         | met, extracted (own row) |

The specification's `ratio_mismatch` row is a schematic run at tt: `signoff
sim signoff/tusmi.toml mismatch --corner tt --schematic` read 0.343 %
(sigma 0.106 %, 50 samples) on the same cells.

The project's own rows hold the 1 kHz stretch limit as a binding row now that
it is met, the model's own noise at both frequencies, the code-7 current that
each guarded bench checks before its other figures (the `_iout` rows), the
output with no reference source (the 20 MOhm shunt kept) against 1 % of full
scale, the current into `out` at 1.6 V with `iref` held at `vss` against
10 nA, and the output 3 ms after a reference that arrives 1 ms after the
supply. The gate-line clamp (`tusmi_clamp`) holds those off-state rows; the
design notes, note 17, give its choice and the attempts that failed. The
full-scale bench prints the room at `iref` and the bias branch's margin from
the same run, on the extracted core. The replica drain check and the
saturation margins name parts of the core that extraction renames, so they
come from `make margins` on the schematic core, run on the same cells the same
day. Every saturation margin is taken less the drop across its device's source
resistor. Both are given in the table below.

| Figure                                   | Netlist   | tt     | ss_cold | ff_hot | ss_cold_lowrc |
|------------------------------------------|-----------|--------|---------|--------|---------------|
| Room at `iref` below `vdd` (V)           | extracted | 0.772  | 0.426   | 1.151  | 0.481         |
| Smallest bias-branch margin (mV)         | extracted | 410    | 136     | 416    | 174           |
| V_Z - V_DA (mV)                          | schematic | -1.98  | 1.15    | -3.97  | 0.60          |
| Array drain V_DA (V)                     | schematic | 0.372  | 0.333   | 0.423  | 0.297         |
| Smallest array unit margin (mV)          | schematic | 115    | 90      | 141    | 91            |
| Smallest M1 finger margin (mV)           | schematic | 114    | 92      | 137    | 91            |
| M3 margin V_DS - V_dsat (mV)             | schematic | 882    | 653     | 1111   | 699           |
| M2 margin V_DS - V_dsat (mV)             | schematic | 558    | 637     | 461    | 629           |

The model rows compare the Verilog-A model, fitted at each corner by the
model bench from transistor block benches of the same run, with the
transistors.

The drawn core has its own configuration, `signoff/core.toml`, which ended
SIGNOFF PASS in the same run. Its planted fault, the replica cascodes' gates
strapped to `x` in the layout script, is caught by LVS. In the sink's
configuration, the bias mirror's widths swapped fail `headroom`, and Cf
entered ten times too small fails `noise_1k_own` on the transistors and
`model_in_1k` on the model. The code bits inverted in the array's schematic
and layout script alike leave one unit on at code 7. The noise, supply and
power-up benches print the code-7 current that they check before any other
figure and stop there on such a sink, so `noise_iout`, `supply_iout` and
`powerup_iout` read 5.0 uA and catch it. The clamp's instance left out of
the top level lets the hot native M3 hold the array on, which `leakage`
catches. Both configurations end SIGNOFF PASS with every fault caught.
`make test` prints the open items after the verdicts.

`make crossings` ran the sink's benches at sixteen further corners of the
ranges. Its figures are in `doc/design_notes.rst`, notes 10 and 17.

## 5. Layout

The core (`tusmi_core`) is drawn by `layout/tusmi_core.py`, a klayout.db
script, and is shown below (`doc/tusmi_core_layout.png`, made by
`layout/plot_layout.py`).

![Drawn core](doc/tusmi_core_layout.png)

The 13 matched units stand in two mirrored rows of 15 columns, with shorted
dummies at both ends, and each unit has one finger in the upper row and one
in the lower row at the mirrored column, so M1, M2, the always-on unit and
every binary group share the centroid in the middle. Each finger's source
resistor lies in its own column beside its row, as five straight bars with
five dummy bars at each end of the resistor row. Cc's four MIM tiles lie in a
row below the matched rows, and a `vss` plate on met3 covers every matched
gate alike. The native M3 and M4 sit on the left, the transmission gates and
bit drivers on the right. Every port is a pin on met2 or met3 at the cell's
edge (datasheet, section 10). Figures of the drawn core from the same run are
given in the table below.

| Figure                          | Value                          |
|---------------------------------|--------------------------------|
| Size                            | 179.6 um x 133.5 um, 23,980 um2 |
| `x` to `vss` (extracted)        | 34.1 fF                        |
| DRC, KLayout deck and Magic     | no violation                   |
| capm.10 (`make capm`)           | no violation                   |
| LVS, Magic and netgen           | 98 devices and 11 ports match  |

Neither DRC deck that signoff runs has the kit's rule capm.10, so
`make capm` checks it on every drawn cell in the form of the kit's full
KLayout deck, and the pending list says why it stands in. Extraction is of
capacitance only, so the resistance of the wiring to each source resistor is
given by hand in the design notes (note 14).

## 6. Use

The make targets below cover the project.

| Target             | Does                                                                      |
|--------------------|---------------------------------------------------------------------------|
| `make sim`         | Function bench at tt on the extracted core, each code's current           |
| `make gds`         | Draws the core into `build/gds/tusmi_core.gds`                            |
| `make model`       | Compiles the model into `build/model/tusmi.osdi`                          |
| `make model-check` | Checks the model's current and noise against its own equations            |
| `make unittests`   | Tests of the measurement code: the model bench, the capm.10 check, and the leakage, start-up and clamp decks with known-answer cells |
| `make test`        | What CI runs: GDS, model, tests, signoff run on each configuration        |
| `make curves`      | Datasheet benches and the model bench at the four corners, outside CI     |
| `make plots`       | Draws the datasheet's curves and the layout view in `doc/` from those runs |
| `make shares`      | Noise shares by block at the four corners, schematic core                 |
| `make margins`     | Replica drain check and saturation margins, schematic core                |
| `make capm`        | The kit's rule capm.10 on every GDS in `build/gds`                        |
| `make clamp`       | The gate-line clamp alone: threshold and currents at the four corners     |
| `make crossings`   | Sink benches at sixteen crossings of the ranges, outside CI               |

`make sim CORNER=ss_cold` runs the function bench at another corner of
`signoff/tusmi.limits.toml`. Design notes are in `doc/design_notes.rst`, and
the review of the plan and of the first landing in `doc/design_review.rst`.

## 7. Tools

The project needs the tools below on `PATH`, and the SKY130 kit (sky130A)
under `PDK_ROOT`.

| Tool                          | Use                                              |
|-------------------------------|--------------------------------------------------|
| `signoff`                     | Sign-off of every configuration in `signoff/`    |
| ngspice 45                    | Every bench through `signoff`, and directly for the model check and the runner's tests |
| OpenVAF                       | Compiles the Verilog-A model to OSDI             |
| Magic, netgen, KLayout        | DRC, LVS and extraction, run through `signoff`   |
| Python 3 with `klayout`       | The layout script and its view                   |
| Python 3 with numpy and scipy | The model bench's fits and their tests           |
| Python 3 with matplotlib      | The datasheet's curves                           |
| GNU make                      | The targets above                                |

`.ci/run` installs make with apt, and the `klayout`, numpy and scipy modules
with pip, where the machine lacks them. `make test` installs numpy and scipy
and `make plots` installs matplotlib the same way.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.
