# ------------------------------------------------------------------------------
# plot_noise.py    Output current noise of transistors and model
# ------------------------------------------------------------------------------
"""Draws the PNG of the output current noise from one model run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml model --out RUN` (or the same run of
signoff/tusmi.toml), and from nothing else: the file
noise.csv of each corner, with a header line
freq_hz,transistors_pa_rthz,model_pa_rthz and one row a frequency.

usage: python3 plots/plot_noise.py RUN PNG
"""
import numpy as np

from common import CORNERS, arguments, fail, plt, save, table

SPAN = (10.0, 10e6)             # frequency range drawn, Hz
LIMIT = (100e3, 6.0)            # specification point, Hz and pA/rtHz


def load(path):
    """Frequency, transistor noise and model noise of one corner."""
    data = table(path, ["freq_hz", "transistors_pa_rthz", "model_pa_rthz"], 20, delimiter=",")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(data <= 0):
        fail(f"{path} has falling frequencies or a value that is not positive")
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        fail(f"{path} runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
             f"not from {SPAN[0]:g} Hz to {SPAN[1]:g} Hz")
    return frequency, data[:, 1], data[:, 2]


run, target = arguments()
runs = {corner: load(run / "spec" / "model" / corner / "noise.csv") for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

for corner, colour in CORNERS.items():
    frequency, transistors, model = runs[corner]
    axes.plot(frequency, transistors, color=colour, linewidth=1.2, label=corner)
    axes.plot(frequency, model, color=colour, linewidth=1.0, linestyle="--")

axes.axvline(LIMIT[0], color="0.6", linewidth=0.6, linestyle=":")
axes.plot(*LIMIT, "v", color="tab:orange", markersize=7,
          label=f"limit, {LIMIT[1]:g} pA/rtHz at {LIMIT[0] / 1e3:g} kHz")
axes.plot([], [], color="0.3", linewidth=1.2, label="transistors")
axes.plot([], [], color="0.3", linewidth=1.0, linestyle="--", label="model")
axes.legend(loc="upper right", ncol=2, frameon=True, framealpha=0.9, fontsize=7)

axes.set_xscale("log")
axes.set_yscale("log")
axes.set_xlim(*SPAN)
axes.set_xlabel("Frequency (Hz)")
axes.set_ylabel("Output current noise (pA/rtHz)")
axes.set_title("Output current noise, code 7, 1.0 V, extracted core and model")
axes.grid(True, which="major", color="0.85", linewidth=0.5)
save(figure, "model", run, target)
