# ------------------------------------------------------------------------------
# plot_loop.py    Wilson loop gain against frequency, from a loop run
# ------------------------------------------------------------------------------
"""Draws the PNG of the loop gain from one loop run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml loop --out RUN` (or the same run of
signoff/tusmi.toml), and from nothing else. Each corner's crossover and phase
margin are the ones its run printed.

usage: python3 plots/plot_loop.py RUN PNG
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


def fail(message):
    sys.exit(f"plot_loop: {message}")


def figure_of(log, name):
    """A figure that the run printed as "name = value"."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        fail(f"the run printed {name} {len(found)} times, not once")
    return float(found[0])


def load(folder):
    """Frequency, |t| in dB, phase in degrees, crossover and margin."""
    path, log = folder / "loop.txt", folder / "run.log"
    for needed in (path, log):
        if not needed.is_file():
            fail(f"{needed} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["frequency", "tmag", "tph"]:
        fail(f"{path} has the columns {header}, not frequency, tmag and tph")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} is malformed: {error}")
    if data.shape[0] < 100 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        fail(f"{path} is malformed: {data.shape[0]} rows of {data.shape[1]} columns")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        fail(f"{path} has falling frequencies or a magnitude that is not positive")
    text = log.read_text(errors="replace")
    crossover, margin = figure_of(text, "ugf_hz"), figure_of(text, "pm_deg")
    return data[:, 0], 20 * np.log10(data[:, 1]), data[:, 2], crossover, margin


if len(sys.argv) != 3:
    fail("usage: plot_loop.py RUN PNG")
run, target = Path(sys.argv[1]), Path(sys.argv[2])
runs = {corner: load(run / "spec" / "loop" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

plt.rcParams.update({"font.size": 8})
figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)

for corner, colour in CORNERS.items():
    frequency, magnitude, degrees, crossover, margin = runs[corner]
    label = f"{corner}, {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
    gain.plot(frequency, magnitude, color=colour, linewidth=1.0, label=label)
    phase.plot(frequency, degrees, color=colour, linewidth=1.0)

    # unity-gain crossing, with the phase read there
    gain.plot(crossover, 0, "o", color=colour, markersize=4)
    phase.plot(crossover, margin - 180, "o", color=colour, markersize=4)
    phase.axvline(crossover, color=colour, linewidth=0.6, linestyle=":")
    gain.axvline(crossover, color=colour, linewidth=0.6, linestyle=":")

gain.axhline(0, color="0.4", linewidth=0.8)
phase.axhline(-180, color="0.4", linewidth=0.8)

gain.set_xscale("log")
gain.set_xlim(frequency[0], frequency[-1])
gain.set_ylim(-80, 80)
gain.set_yticks(np.arange(-80, 81, 20))
gain.set_ylabel("Loop gain |T| (dB)")
gain.legend(title="corner, phase margin at the crossing", loc="lower left",
            frameon=True, framealpha=0.9, fontsize=7, title_fontsize=7)
gain.grid(True, which="major", color="0.85", linewidth=0.5)

phase.set_ylim(-360, 0)
phase.set_yticks(np.arange(-360, 1, 90))
phase.set_xlabel("Frequency (Hz)")
phase.set_ylabel("Phase of T (deg)")
phase.grid(True, which="major", color="0.85", linewidth=0.5)

gain.set_title("Wilson loop gain, opened at M3's gate, code 7, extracted core")
figure.text(0.01, 0.01, f"signoff sim, bench loop, run {run}", fontsize=6, color="0.4")
figure.tight_layout(rect=(0, 0.03, 1, 1))

target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target, metadata={"Software": None})
print(f"plot_loop: wrote {target}")
