# ------------------------------------------------------------------------------
# plot_psrr.py    Supply rejection against frequency, from a psrr run
# ------------------------------------------------------------------------------
"""Draws the PNG of the supply rejection from one psrr run.

The image is generated from the run folder given to
`signoff sim benches/characterize.toml psrr --out RUN`, and from nothing else.
Each corner's 100 kHz point is the one its run printed. Solid lines hold the
reference's 20 MOhm shunt on a quiet supply, dashed lines put it on vdd.

usage: python3 plots/plot_psrr.py RUN PNG
"""
from common import CORNERS, arguments, fail, figure_of, plt, printed, save, sweep

SPAN = (10.0, 10e6)             # frequency range drawn, Hz


def load(folder):
    """Frequency, output current per volt of ripple in nA/V with the shunt on a
    quiet supply and on vdd, and the 100 kHz point of the first."""
    data = sweep(folder / "psrr.txt", ["frequency", "psrr_nav", "psrr_deg"], 100, SPAN, "Hz", [1])
    shunt = sweep(folder / "psrr_shunt.txt", ["frequency", "shunt_nav"], 100, SPAN, "Hz", [1])
    if len(shunt) != len(data) or (shunt[:, 0] != data[:, 0]).any():
        fail(f"{folder}: the two sweeps have different frequencies")
    return data[:, 0], data[:, 1], shunt[:, 1], figure_of(printed(folder), "psrr_100k_nav")

run, target = arguments()
runs = {corner: load(run / "spec" / "psrr" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

for corner, colour in CORNERS.items():
    frequency, rejection, with_shunt, at_100k = runs[corner]
    axes.plot(frequency, rejection, color=colour, linewidth=1.2,
              label=f"{corner}, {at_100k:.3g} nA/V at 100 kHz")
    axes.plot(frequency, with_shunt, color=colour, linewidth=1.0, linestyle="--")
    axes.plot(100e3, at_100k, "o", color=colour, markersize=4)

axes.set_xscale("log")
axes.set_yscale("log")
axes.set_xlim(*SPAN)
axes.set_xlabel("Frequency (Hz)")
axes.set_ylabel("Output current per volt on vdd (nA/V)")
axes.set_title("Supply rejection, code 7, out at 1.0 V, extracted cells (dashed: shunt on vdd)")
axes.legend(loc="upper left", frameon=True, framealpha=0.9, fontsize=7)
axes.grid(True, which="major", color="0.85", linewidth=0.5)
save(figure, "psrr", run, target)
