# ------------------------------------------------------------------------------
# plot_powerup.py    Output current after power-up, from a powerup run
# ------------------------------------------------------------------------------
"""Draws the PNG of the power-up response from one powerup run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml powerup --out RUN`
(or the same run of signoff/tusmi.toml), and from nothing else. Each corner's
settling time is the one its run printed.

usage: python3 plots/plot_powerup.py RUN PNG
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {                     # corner, colour
    "tt":            "black",
    "ss_cold":       "tab:blue",
    "ff_hot":        "tab:red",
    "ss_cold_lowrc": "tab:purple",
}
LIMIT_MS = 3                    # settling limit of the specification
LIMITS = (0, 45)                # output current axis, uA


def fail(message):
    sys.exit(f"plot_powerup: {message}")


def figure_of(log, name):
    """A figure that the run printed as "name = value"."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        fail(f"the run printed {name} {len(found)} times, not once")
    return float(found[0])


def load(folder):
    """Time in ms, output current in uA and the printed settling time."""
    path, log = folder / "powerup.txt", folder / "run.log"
    for needed in (path, log):
        if not needed.is_file():
            fail(f"{needed} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["time", "iout"]:
        fail(f"{path} has the columns {header}, not time and iout")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} is malformed: {error}")
    if data.shape[0] < 100 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        fail(f"{path} is malformed: {data.shape[0]} rows of {data.shape[1]} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path} has a time column that runs backwards")
    settle = figure_of(log.read_text(errors="replace"), "settle_ms")
    return data[:, 0] * 1e3, data[:, 1] * 1e6, settle


if len(sys.argv) != 3:
    fail("usage: plot_powerup.py RUN PNG")
run, target = Path(sys.argv[1]), Path(sys.argv[2])
runs = {corner: load(run / "spec" / "powerup" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

plt.rcParams.update({"font.size": 8})
figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

final = runs["tt"][1][-1]
axes.axhspan(0.99 * final, 1.01 * final, color="0.8", zorder=0, label="1 % of the final value, tt")
axes.axvline(LIMIT_MS, color="tab:orange", linewidth=1.2, linestyle="--",
             label=f"settling limit, {LIMIT_MS} ms")

peak, clear = 0.0, 0.0
for corner, colour in CORNERS.items():
    time, current, settle = runs[corner]
    axes.plot(time, current, color=colour, linewidth=1.0, label=f"{corner}, settles at {settle:.2f} ms")
    axes.plot(settle, np.interp(settle, time, current), "o", color=colour, markersize=4)
    peak = max(peak, current.max())
    above = time[(current > LIMITS[1]) & (time < LIMIT_MS)]
    clear = max(clear, above.max() if above.size else 0.0)

# The output is held at 1.0 V while vdd ramps from 0 V, so the current starts
# high, through the pfet drain junctions of the output switches.
if peak > LIMITS[1]:
    axes.text(0.40, 0.80, f"Off scale: up to {peak / 1e3:.1f} mA in the first {clear * 1e3:.1f} us,\n"
              "while vdd is below the output", transform=axes.transAxes, va="top", fontsize=7)

handles, labels = axes.get_legend_handles_labels()
order = [2, 3, 4, 5, 0, 1]
axes.legend([handles[index] for index in order], [labels[index] for index in order],
            loc="lower right", frameon=True, framealpha=0.9, fontsize=7)

axes.set_xlim(0, time[-1])
axes.set_ylim(*LIMITS)
axes.set_xlabel("Time from the start of the supply ramp (ms)")
axes.set_ylabel("Output current (uA)")
axes.set_title("Output current after power-up, code 7, 1.0 V output, extracted core")
axes.grid(True, color="0.85", linewidth=0.5)
figure.text(0.01, 0.01, f"signoff sim, bench powerup, run {run}", fontsize=6, color="0.4")
figure.tight_layout(rect=(0, 0.03, 1, 1))

target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target, metadata={"Software": None})
print(f"plot_powerup: wrote {target}")
