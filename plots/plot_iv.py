# ------------------------------------------------------------------------------
# plot_iv.py    Output current against voltage, from an iv run
# ------------------------------------------------------------------------------
"""Draws the PNG of the output characteristic from one iv run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml iv --out RUN`, and from nothing else.

usage: python3 plots/plot_iv.py RUN PNG
"""
import numpy as np

from common import arguments, fail, plt, save, table

CODES = range(8)
CORNERS = [                     # corner, line width, style
    ("tt",      1.6, "-"),
    ("ss_cold", 0.7, "--"),
    ("ff_hot",  0.7, ":"),
]
WINDOW = (0.45, 1.6)            # output range of the specification, V


def load(path):
    """Sweep voltage and one current column a code, from a wrdata file."""
    data = table(path, ["v-sweep"] + [f"i_code{code}" for code in CODES], 100)
    volts = data[:, 0]
    if volts[0] > 0.01 or volts[-1] < 1.79 or np.any(np.diff(volts) <= 0):
        fail(f"{path} does not sweep the output from 0 V to 1.8 V")
    return volts, data[:, 1:] * 1e6


run, target = arguments()
curves = {corner: load(run / "spec" / "iv" / corner / "iv.txt") for corner, _, _ in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
colours = plt.cm.viridis(np.linspace(0.0, 0.8, len(CODES)))

axes.axvspan(*WINDOW, color="0.93", zorder=0)
for edge in WINDOW:
    axes.axvline(edge, color="0.5", linewidth=0.8, linestyle="-.", zorder=1)

for corner, width, style in CORNERS:
    volts, amps = curves[corner]
    for code in CODES:
        axes.plot(volts, amps[:, code], color=colours[code], linewidth=width, linestyle=style)

# codes named at the right-hand end of their tt curve
volts, amps = curves["tt"]
for code in CODES:
    axes.annotate(f"code {code}", (volts[-1], amps[-1, code]), xytext=(4, 0),
                  textcoords="offset points", va="center", fontsize=7, color=colours[code])

for corner, width, style in CORNERS:
    axes.plot([], [], color="0.2", linewidth=width, linestyle=style, label=corner)
axes.plot([], [], color="0.5", linewidth=0.8, linestyle="-.",
          label=f"output range, {WINDOW[0]} V to {WINDOW[1]} V")
axes.legend(loc="upper center", ncol=4, frameon=True, framealpha=0.9)

axes.set_xlim(0, 1.8)
axes.set_ylim(0, 48)
axes.set_xlabel("Output voltage (V)")
axes.set_ylabel("Output current (uA)")
axes.set_title("Output current against output voltage, codes 0 to 7, extracted core")
axes.grid(True, color="0.85", linewidth=0.5)
save(figure, "iv", run, target, right=0.95)
