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
import numpy as np

from common import CORNERS, arguments, fail, figure_of, plt, require, save, table


def load(folder):
    """Frequency, |t| in dB, phase in degrees, crossover and margin."""
    path, log = folder / "loop.txt", folder / "run.log"
    data = table(path, ["frequency", "tmag", "tph"], 100)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        fail(f"{path} has falling frequencies or a magnitude that is not positive")
    require(log)
    text = log.read_text(errors="replace")
    crossover, margin = figure_of(text, "ugf_hz"), figure_of(text, "pm_deg")
    return data[:, 0], 20 * np.log10(data[:, 1]), data[:, 2], crossover, margin


run, target = arguments()
runs = {corner: load(run / "spec" / "loop" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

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
save(figure, "loop", run, target)
