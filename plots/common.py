# ------------------------------------------------------------------------------
# common.py    Shared loading and styling of the datasheet plots
# ------------------------------------------------------------------------------
"""What the plot scripts share: the corners' colours, the command line, the
checked reading of a run's tables and printed figures, and the figure's footer.

A script imports pyplot from here, so that the Agg backend is chosen first.
Every failure exits through fail(), which names the script that was run.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SCRIPT = Path(sys.argv[0]).stem
CORNERS = {                     # corner, colour
    "tt":            "black",
    "ss_cold":       "tab:blue",
    "ff_hot":        "tab:red",
    "ss_cold_lowrc": "tab:purple",
}

plt.rcParams.update({"font.size": 8})


def fail(message):
    sys.exit(f"{SCRIPT}: {message}")


def arguments():
    """The run folder and the PNG of the command line."""
    if len(sys.argv) != 3:
        fail(f"usage: {SCRIPT}.py RUN PNG")
    return Path(sys.argv[1]), Path(sys.argv[2])


def require(*paths):
    for path in paths:
        if not path.is_file():
            fail(f"{path} is missing")


def figure_of(log, name):
    """A figure that the run printed as "name = value"."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        fail(f"the run printed {name} {len(found)} times, not once")
    return float(found[0])


def table(path, names, rows, delimiter=None):
    """The numbers of a table under a header line of the column names.

    A header name may carry the plot prefix of ngspice's wrdata, as in
    dc1.i_code0 for i_code0.
    """
    require(path)
    with open(path) as handle:
        header = handle.readline().strip().split(delimiter)
    if len(header) != len(names) or any(
            name != want and not name.endswith("." + want) for name, want in zip(header, names)):
        fail(f"{path} has the columns {header}, not {', '.join(names[:-1])} and {names[-1]}")
    try:
        data = np.loadtxt(path, delimiter=delimiter, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} is malformed: {error}")
    if data.shape[0] < rows or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        fail(f"{path} is malformed: {data.shape[0]} rows of {data.shape[1]} columns")
    return data


def sweep(path, names, rows, span, unit, positive):
    """A table whose first column rises over span, and whose columns in
    positive are all above zero."""
    data = table(path, names, rows)
    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0) or np.any(data[:, positive] <= 0):
        fail(f"{path} has a falling {names[0]} or a value that is not positive")
    if axis[0] > span[0] + abs(span[0])*0.001 or axis[-1] < span[1] - abs(span[1])*0.001:
        fail(f"{path} runs from {axis[0]:g} {unit} to {axis[-1]:g} {unit}, "
             f"not from {span[0]:g} {unit} to {span[1]:g} {unit}")
    return data


def printed(folder):
    """The text of a run's log, for figure_of."""
    log = folder / "run.log"
    require(log)
    return log.read_text(errors="replace")


def save(figure, bench, run, target, right=1):
    """Signs the figure with its bench and run, and writes the PNG."""
    figure.text(0.01, 0.01, f"signoff sim, bench {bench}, run {run}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, right, 1))
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": None})
    print(f"{SCRIPT}: wrote {target}")
