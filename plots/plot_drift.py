# ------------------------------------------------------------------------------
# plot_drift.py    Full scale against temperature, from a drift run
# ------------------------------------------------------------------------------
"""Draws the PNG of the full-scale drift from one drift run at tt.

The image is generated from the run folder given to
`signoff sim benches/characterize.toml drift --corner tt --out RUN`, and from
nothing else. The drifts in the legend are the ones the run printed.

usage: python3 plots/plot_drift.py RUN PNG
"""
import numpy as np

from common import arguments, fail, figure_of, plt, require, save, table

SPAN = (-40.0, 125.0)           # temperature range, C


def load(folder):
    """Temperature, full scale in uA, its ratio to iref, and both drifts in ppm/K."""
    path, log = folder / "drift.txt", folder / "run.log"
    data = table(path, ["temp-sweep", "fullscale_ua", "ratio"], 20)
    temperature = data[:, 0]
    if np.any(np.diff(temperature) <= 0) or np.any(data[:, 1:] <= 0):
        fail(f"{path} has falling temperatures or a current that is not positive")
    if temperature[0] > SPAN[0] + 0.01 or temperature[-1] < SPAN[1] - 0.01:
        fail(f"{path} runs from {temperature[0]:g} C to {temperature[-1]:g} C, "
             f"not from {SPAN[0]:g} C to {SPAN[1]:g} C")
    require(log)
    text = log.read_text(errors="replace")
    return temperature, data[:, 1], data[:, 2], figure_of(text, "fs_drift_ppmk"), figure_of(text, "ratio_drift_ppmk")


run, target = arguments()
temperature, fullscale, ratio, fs_drift, ratio_drift = load(run / "spec" / "drift" / "tt")

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, (current, mirror) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)

current.plot(temperature, fullscale, color="black", linewidth=1.2,
             label=f"full scale, {fs_drift:.2g} ppm/K")
current.set_ylabel("Full scale (uA)")
current.legend(loc="lower right", frameon=True, framealpha=0.9, fontsize=7)
current.grid(True, which="major", color="0.85", linewidth=0.5)
current.ticklabel_format(axis="y", useOffset=False)

mirror.plot(temperature, ratio, color="tab:blue", linewidth=1.2,
            label=f"ratio to iref, {ratio_drift:.2g} ppm/K")
mirror.set_xlim(*SPAN)
mirror.set_xlabel("Temperature (C)")
mirror.set_ylabel("Full scale / iref")
mirror.legend(loc="lower left", frameon=True, framealpha=0.9, fontsize=7)
mirror.grid(True, which="major", color="0.85", linewidth=0.5)
mirror.ticklabel_format(axis="y", useOffset=False)

current.set_title("Full-scale drift, code 7, out at 1.0 V, tt, 1.8 V, extracted cells, "
                  "box method", fontsize=8)
save(figure, "drift", run, target)
