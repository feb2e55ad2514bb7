# ------------------------------------------------------------------------------
# plot_zout.py    Output impedance against frequency, from a zout run
# ------------------------------------------------------------------------------
"""Draws the PNG of the output impedance from one zout run.

The image is generated from the run folder given to
`signoff sim benches/characterize.toml zout --out RUN`, and from nothing else.
Each corner's capacitances are the ones its run printed.

usage: python3 plots/plot_zout.py RUN PNG
"""
import numpy as np

from common import CORNERS, arguments, fail, figure_of, plt, require, save, table

SPAN = (100.0, 10e6)            # frequency range drawn, Hz


def load(folder):
    """Frequency, |Z| at codes 7 and 0 in MOhm, and the capacitances in pF."""
    path, log = folder / "zout.txt", folder / "run.log"
    data = table(path, ["frequency", "z_mohm", "z_deg", "z0_mohm"], 100)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(data[:, 1] <= 0) or np.any(data[:, 3] <= 0):
        fail(f"{path} has falling frequencies or an impedance that is not positive")
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        fail(f"{path} runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
             f"not from {SPAN[0]:g} Hz to {SPAN[1]:g} Hz")
    require(log)
    text = log.read_text(errors="replace")
    return frequency, data[:, 1], data[:, 3], figure_of(text, "cout_code7_pf"), figure_of(text, "cout_code0_pf")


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
