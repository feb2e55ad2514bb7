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
import numpy as np

from common import CORNERS, arguments, fail, figure_of, plt, require, save, table

LIMIT_MS = 3                    # settling limit of the specification
LIMITS = (0, 45)                # output current axis, uA


def load(folder):
    """Time in ms, output current in uA and the printed settling time."""
    path, log = folder / "powerup.txt", folder / "run.log"
    data = table(path, ["time", "iout"], 100)
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path} has a time column that runs backwards")
    require(log)
    settle = figure_of(log.read_text(errors="replace"), "settle_ms")
    return data[:, 0] * 1e3, data[:, 1] * 1e6, settle


run, target = arguments()
runs = {corner: load(run / "spec" / "powerup" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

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
save(figure, "powerup", run, target)
