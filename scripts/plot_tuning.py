#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  band tuning curves from tuning bench runs
# ------------------------------------------------------------------------------
"""Plot the 32 band curves of each corner's tuning bench run.

Usage: plot_tuning.py OUTPUT.png LABEL FOLDER [FOLDER ...]

Each folder is one corner's run folder of the tuning bench, holding its
tuning.csv, and is named after the corner. The label names the run.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plotting import plot, run, save  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__.split("\n\n")[1])
    output, label = pathlib.Path(sys.argv[1]), sys.argv[2]
    folders = [pathlib.Path(name) for name in sys.argv[3:]]
    tables = [(folder.name, tuning.read_table(folder / "tuning.csv")) for folder in folders]

    figure, axes = plot.subplots(1, len(tables), sharey=True, figsize=(3.0 * len(tables), 4.2), dpi=64, squeeze=False)
    colours = plot.get_cmap("viridis")
    for axis, (corner, table) in zip(axes[0], tables):
        for code, row in enumerate(table):
            axis.plot(tuning.WINDOW, [value / 1e9 for value in row], "-", marker=".", markersize=3,
                      linewidth=0.7, color=colours(code / (len(table) - 1)))
        for edge in (2.5, 5.0):
            axis.axhline(edge, color="red", linewidth=0.7, linestyle="--")
        overlap = tuning.worst(tuning.overlaps(table))[1]
        margin = tuning.worst([rule[3] for rule in tuning.step_over_span(table)])[1]
        axis.set_title(f"{corner}: overlap {overlap * 100:.0f}%, step margin {margin * 100:.1f}%", fontsize=8)
        axis.set_xlabel("vctrl / vdd")
        axis.set_yscale("log")
        axis.set_xticks(tuning.WINDOW)
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz), code 0 at top")
    figure.suptitle(f"CUEVA band tuning, 32 codes\n{label}", fontsize=9)
    return save(figure, output)


if __name__ == "__main__":
    run(main, tuning.TuningError, "plot_tuning")
