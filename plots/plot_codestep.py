# ------------------------------------------------------------------------------
# plot_codestep.py    Output current after code and range steps
# ------------------------------------------------------------------------------
"""Draws the PNG of the code-step and range-step response from one codestep run.

The image is generated from the run folder given to
`signoff sim benches/curves.toml codestep --out RUN`, and from nothing else.
The edge times are read from each corner's deck in that run.

usage: python3 plots/plot_codestep.py RUN PNG
"""
import re

import numpy as np

from common import CORNERS, arguments, fail, plt, require, save, table

EDGES = [                       # deck parameter, panel title, note position
    ("tup",         "Code 0 to 7",          (0.97, 0.70)),
    ("trange_up",   "Range 0 to 1, code 7", (0.97, 0.97)),
    ("trange_down", "Range 1 to 0, code 7", (0.97, 0.70)),
    ("tdown",       "Code 7 to 0",          (0.97, 0.97)),
]
LIMITS = (0, 50)                # output current axis, uA
BAND = "1 % of the final value, tt"
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parameter(deck, name):
    """A time parameter of the deck, in seconds."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([pnum]?)\s*$", deck, re.M)
    if not found:
        fail(f"the deck has no parameter {name}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def load(folder):
    """Time, output current in uA and the edge times of one corner."""
    deck, path = folder / "run.sp", folder / "codestep.txt"
    require(deck)
    data = table(path, ["time", "iout"], 1000)
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path} has a time column that runs backwards")
    text = deck.read_text()
    edges = {name: parameter(text, name) for name, _, _ in EDGES}
    if max(edges.values()) >= data[-1, 0]:
        fail(f"{path} ends before the last edge")
    return data[:, 0], data[:, 1] * 1e6, edges


run, target = arguments()
runs = {corner: load(run / "spec" / "codestep" / corner) for corner in CORNERS}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
# Time runs on a log scale from 0.1 ns after the edge, so the ns switching and
# the filter's settling over hundreds of us share one axis.

figure, grid = plt.subplots(2, 2, figsize=(6.4, 6.4), dpi=100, sharey=True)
panels = grid.flatten()

for (name, title, place), axes in zip(EDGES, panels):
    peaks, dips = [], []
    for corner, colour in CORNERS.items():
        time, current, edges = runs[corner]
        start = edges[name]
        ends = [value for value in edges.values() if value > start]
        end = min(ends) if ends else time[-1]
        after = (time > start + 1e-10) & (time <= end)
        axes.plot((time[after] - start) * 1e6, current[after], color=colour,
                  linewidth=1.0, label=corner)
        peaks.append(current[after].max())
        dips.append(current[after].min())

        if corner == "tt":
            final = current[after][-1]
            axes.axhspan(0.99 * final, 1.01 * final, color="0.8", zorder=0, label=BAND)

    axes.set_xscale("log")
    axes.set_xlim(1e-4, 3e3)
    axes.set_ylim(*LIMITS)
    axes.set_title(title)
    axes.grid(True, which="major", color="0.85", linewidth=0.5)

    # off-scale extremes of the spike, written out
    notes = []
    if max(peaks) > LIMITS[1]:
        notes.append(f"peaks {min(peaks):.0f} to {max(peaks):.0f} uA")
    if min(dips) < LIMITS[0]:
        notes.append(f"dips to {min(dips):.0f} uA")
    if notes:
        axes.text(*place, "Spike off scale:\n" + "\n".join(notes), transform=axes.transAxes,
                  ha="right", va="top", fontsize=7)

for axes in grid[1]:
    axes.set_xlabel("Time after the edge (us)")
for axes in grid[:, 0]:
    axes.set_ylabel("Output current (uA)")
handles, labels = panels[0].get_legend_handles_labels()
order = sorted(range(len(labels)), key=lambda index: labels[index] == BAND)
panels[0].legend([handles[index] for index in order], [labels[index] for index in order],
                 loc="lower right", frameon=True, framealpha=0.9, fontsize=7)
figure.suptitle("Output current after a code or range step, 1.0 V output, extracted core", fontsize=9)
save(figure, "codestep", run, target)
