# ------------------------------------------------------------------------------
# plot_zout.py    Output impedance against frequency, from a zout run
# ------------------------------------------------------------------------------
"""Draws the PNG of the output impedance from one zout run.

The image is generated from the run folder given to
`signoff sim benches/characterize.toml zout --out RUN`, and from nothing else.
Each corner's capacitances are the ones its run printed.

usage: python3 plots/plot_zout.py RUN PNG
"""
from common import CORNERS, arguments, figure_of, plt, printed, save, sweep

SPAN = (100.0, 10e6)            # frequency range drawn, Hz


def load(folder):
    """Frequency, |Z| at codes 7 and 0 in MOhm, and the capacitances in pF."""
    data = sweep(folder / "zout.txt", ["frequency", "z_mohm", "z_deg", "z0_mohm"], 100, SPAN, "Hz", [1, 3])
    text = printed(folder)
    return data[:, 0], data[:, 1], data[:, 3], figure_of(text, "cout_code7_pf"), figure_of(text, "cout_code0_pf")

run, target = arguments()
runs = {corner: load(run / "spec" / "zout" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

for corner, colour in CORNERS.items():
    frequency, code7, code0, farad7, farad0 = runs[corner]
    axes.plot(frequency, code7, color=colour, linewidth=1.2,
              label=f"{corner}, {farad7 * 1e3:.0f} fF and {farad0 * 1e3:.0f} fF")
    axes.plot(frequency, code0, color=colour, linewidth=1.0, linestyle="--")

axes.plot([], [], color="0.3", linewidth=1.2, label="code 7")
axes.plot([], [], color="0.3", linewidth=1.0, linestyle="--", label="code 0")
axes.legend(title="corner, out's capacitance at codes 7 and 0", loc="lower left",
            frameon=True, framealpha=0.9, fontsize=7, title_fontsize=7)

axes.set_xscale("log")
axes.set_yscale("log")
axes.set_xlim(*SPAN)
axes.set_xlabel("Frequency (Hz)")
axes.set_ylabel("Output impedance |Z| (MOhm)")
axes.set_title("Output impedance, out at 1.0 V, extracted cells")
axes.grid(True, which="major", color="0.85", linewidth=0.5)
save(figure, "zout", run, target)
