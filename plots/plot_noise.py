# ------------------------------------------------------------------------------
# plot_noise.py    Output current noise of transistors and model
# ------------------------------------------------------------------------------
"""Draws the PNG of the output current noise from one model run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml model --out RUN` (or the same run of
signoff/tusmi.toml), and from nothing else: the files
noise.csv (range low) and noise_low.csv (range high) of each corner, each
with a header line freq_hz,transistors_pa_rthz,model_pa_rthz and one row a
frequency.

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
ranges = {"range low, 40 uA": "noise.csv", "range high, 20 uA": "noise_low.csv"}
runs = {title: {corner: load(run / "spec" / "model" / corner / name) for corner in CORNERS}
        for title, name in ranges.items()}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

figure, panels = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100, sharey=True)

for axes, (title, corners) in zip(panels, runs.items()):
    for corner, colour in CORNERS.items():
        frequency, transistors, model = corners[corner]
        axes.plot(frequency, transistors, color=colour, linewidth=1.2, label=corner)
        axes.plot(frequency, model, color=colour, linewidth=1.0, linestyle="--")

    axes.axvline(LIMIT[0], color="0.6", linewidth=0.6, linestyle=":")
    axes.plot(*LIMIT, "v", color="tab:orange", markersize=7,
              label=f"limit, {LIMIT[1]:g} pA/rtHz at {LIMIT[0] / 1e3:g} kHz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(*SPAN)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_title(f"Code 7, 1.0 V, {title}")
    axes.grid(True, which="major", color="0.85", linewidth=0.5)

panels[0].plot([], [], color="0.3", linewidth=1.2, label="transistors")
panels[0].plot([], [], color="0.3", linewidth=1.0, linestyle="--", label="model")
panels[0].legend(loc="upper right", ncol=2, frameon=True, framealpha=0.9, fontsize=7)
panels[0].set_ylabel("Output current noise (pA/rtHz)")
figure.suptitle("Output current noise, extracted core and model", fontsize=9)
save(figure, "model", run, target)
