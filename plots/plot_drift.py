# ------------------------------------------------------------------------------
# plot_drift.py    Full scale against temperature, from a drift run
# ------------------------------------------------------------------------------
"""Draws the PNG of the full-scale drift from one drift run at tt.

The image is generated from the run folder given to
`signoff sim benches/characterize.toml drift --corner tt --out RUN`, and from
nothing else. The drifts in the legend are the ones the run printed.

usage: python3 plots/plot_drift.py RUN PNG
"""
from common import arguments, figure_of, plt, printed, save, sweep

SPAN = (-40.0, 125.0)           # temperature range, C


def load(folder):
    """Temperature, full scale in uA, its ratio to iref, and both drifts in ppm/K."""
    data = sweep(folder / "drift.txt", ["temp-sweep", "fullscale_ua", "ratio"], 20, SPAN, "C", [1, 2])
    text = printed(folder)
    return data[:, 0], data[:, 1], data[:, 2], figure_of(text, "fs_drift_ppmk"), figure_of(text, "ratio_drift_ppmk")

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
