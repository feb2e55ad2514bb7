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
equalises the two cascode sets. The feedback device M3 drives the master diode
M2 from `vdd` and sets the gate line Y. A res_high_po and cap_mim_m3_1 filter
outside the loop passes Y to the array gate line G, and a wide-swing branch
fed from Y sets the cascode gates CG. Eight units of M1's own size, one always
on and groups of 1, 2 and 4 switched by transmission gates in their drain
paths, form the output.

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
          vss
```

Each block is one hand-written SPICE subcircuit under `cells/`, listed in the
table below.

| Cell           | Block                                                     |
|----------------|-----------------------------------------------------------|
| `tusmi`        | Top level: core, bias branch and filter; closes the loop  |
| `tusmi_core`   | Reference leg, master and array, drawn as one core        |
| `tusmi_refleg` | M4, four replica cascodes, M1 (four units), Cc            |
| `tusmi_master` | M3 (drain on `vdd`) and the master diode M2               |
| `tusmi_bias`   | Feeder on Y, 1:4 pfet mirror, wide-swing LVT diode        |
| `tusmi_filter` | Rf of 5 MOhm and Cf of 36 pF from Y to G                  |
| `tusmi_array`  | Eight units with cascodes, transmission gates and drivers |

## 3. Ports

The top cell `tusmi` has the ports below, in this order.

| Port    | Direction | Description                                      |
|---------|-----------|--------------------------------------------------|
| `iref`  | input     | Reference current, 20 uA into the pin            |
| `out`   | output    | Sink current, 5 uA x (code + 1), 0.45 V to 1.6 V |
| `code0` | input     | Code bit 0, 1.8 V CMOS, switches 1 unit          |
| `code1` | input     | Code bit 1, switches 2 units                     |
| `code2` | input     | Code bit 2, switches 4 units                     |
| `vdd`   | supply    | 1.62 V to 1.98 V                                 |
| `vss`   | ground    |                                                  |

## 4. Results

The figures below come from the schematic with junction areas and estimated
wire loads, as run by `make test` in `.ci/run` on a clean clone on 2026-12-25
(signoff 1.6c, report in `build/signoff/tusmi/report.json`). No layout is
drawn yet, so no figure is from an extracted netlist. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot
(1.98 V, 125 C, resistors and capacitors low). Headroom figures are the worst
of codes 0 to 7.

| Row              | Limit               | tt      | ss_cold | ff_hot  | Verdict         |
|------------------|---------------------|---------|---------|---------|-----------------|
| `noise_100k`     | <= 6 pA/rtHz        | 4.82    | 4.78    | 5.05    | met             |
| `headroom`       | <= 1 %              | 0.126   | 0.261   | 0.112   | met             |
| `fullscale`      | -1.5 % to 1.5 %     | 0.188   | 0.036   | 0.285   | met             |
| `ratio_mismatch` | 3 sigma <= 4 %      | 0.816   |         |         | met, 50 samples |
| `loop_pm`        | >= 55 deg           | 59.5    | 60.5    | 57.6    | met             |
| `supply`         | <= 30 uA            | 10.9    |         |         | met             |
| `function_tt`    | <= 1.5 %            | 0.207   |         |         | met             |
| `function`       | <= 1.5 %            | 0.207   | 0.068   | 0.299   | met             |
| `powerup`        | <= 3 ms             | 1.45    | 1.78    | 1.17    | met             |
| `model_noise`    | -1.5 dB to 1.5 dB   |         |         |         | open, no model  |
| `noise_1k`       | <= 30 pA/rtHz       | 80.7    | 76.3    | 83.6    | stretch, missed |
| `headroom_035`   | <= 1 %              | 0.184   | 0.261   | 0.360   | stretch, met    |

The full-scale bench also prints the diagnostics of the design review, given
in the table below from the same run.

| Figure                                           | tt      | ss_cold | ff_hot  |
|--------------------------------------------------|---------|---------|---------|
| V_Z - V_DA (mV)                                  | -0.90   | 1.67    | -2.04   |
| Array drain V_DA (V)                             | 0.231   | 0.182   | 0.291   |
| Room at `iref` below `vdd` (V)                   | 0.678   | 0.370   | 1.017   |
| Smallest saturation margin, master and bias (mV) | 486     | 269     | 393     |

The whole verdict of that run is SIGNOFF OPEN. Every item that is not met or
not built yet stands in `signoff/pending`, which `make test` prints.

## 5. Use

Two commands cover the project.

```
make sim     # function bench at tt, printing each code's current
make test    # what CI runs: signoff run on each configuration, then the open items
```

`make sim CORNER=ss_cold` runs the same bench at another corner of
`signoff/tusmi.limits.toml`. Design notes are in `doc/design_notes.rst`, and
the review of the plan in `doc/design_review.rst`.

## 6. Tools

The project needs the tools below on `PATH`, and the SKY130 kit (sky130A)
under `PDK_ROOT`.

| Tool       | Use                                                          |
|------------|--------------------------------------------------------------|
| `signoff`  | Sign-off of every configuration in `signoff/`                |
| ngspice 45 | Every bench, run through `signoff`                           |
| GNU make   | The two commands above                                       |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.
