# ------------------------------------------------------------------------------
# plot_iv.py    Output current against voltage, from an iv run
# ------------------------------------------------------------------------------
"""Draws the PNG of the output characteristic from one iv run.

The image is generated from the run folders given to
`signoff sim benches/curves.toml iv --out RUN` and to the same command with
`--at range=1 --out RUN_LOW`, and from nothing else.

usage: python3 plots/plot_iv.py RUN RUN_LOW PNG
"""
import numpy as np

import sys
from pathlib import Path

from common import fail, plt, save, table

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


def folder(run, corner, low):
    """A corner's run folder; signoff names the one with range high after it."""
    if not low:
        return run / "spec" / "iv" / corner
    found = sorted((run / "spec" / "iv").glob(f"{corner}_range_1*"))
    if len(found) != 1:
        fail(f"{run} holds {len(found)} runs of {corner} with range high, not one")
    return found[0]


if len(sys.argv) != 4:
    fail("usage: plot_iv.py RUN RUN_LOW PNG")
run, run_low, target = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
ranges = {"range low": (run, False, 48), "range high": (run_low, True, 24)}
curves = {title: {corner: load(folder(path, corner, low) / "iv.txt") for corner, _, _ in CORNERS}
          for title, (path, low, _) in ranges.items()}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, panels = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100)
colours = plt.cm.viridis(np.linspace(0.0, 0.8, len(CODES)))

for axes, (title, corners) in zip(panels, curves.items()):
    axes.axvspan(*WINDOW, color="0.93", zorder=0)
    for edge in WINDOW:
        axes.axvline(edge, color="0.5", linewidth=0.8, linestyle="-.", zorder=1)

    for corner, width, style in CORNERS:
        volts, amps = corners[corner]
        for code in CODES:
            axes.plot(volts, amps[:, code], color=colours[code], linewidth=width, linestyle=style)

    # codes named at the right-hand end of their tt curve
    volts, amps = corners["tt"]
    for code in CODES:
        axes.annotate(f"code {code}", (volts[-1], amps[-1, code]), xytext=(4, 0),
                      textcoords="offset points", va="center", fontsize=7, color=colours[code])

    axes.set_xlim(0, 1.8)
    axes.set_ylim(0, ranges[title][2])
    axes.set_xlabel("Output voltage (V)")
    axes.set_title(f"Codes 0 to 7, {title}")
    axes.grid(True, color="0.85", linewidth=0.5)

for corner, width, style in CORNERS:
    panels[0].plot([], [], color="0.2", linewidth=width, linestyle=style, label=corner)
panels[0].plot([], [], color="0.5", linewidth=0.8, linestyle="-.",
               label=f"output range, {WINDOW[0]} V to {WINDOW[1]} V")
panels[0].legend(loc="upper center", ncol=2, frameon=True, framealpha=0.9, fontsize=7)
panels[0].set_ylabel("Output current (uA)")
figure.suptitle("Output current against output voltage, extracted core", fontsize=9)
save(figure, "iv", run, target, right=0.95)
