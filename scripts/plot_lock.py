#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
"""Plot vctrl and the phase error of one loop bench run folder.

Usage: plot_lock.py RUN_FOLDER OUTPUT.png [LABEL]

The folder is the one the loop bench leaves (loop.txt, phase_error.csv and
loop.json). The plot names the run it was made from in its title.
"""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plotting import plot, save  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.split("\n\n")[1])
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) == 4 else str(folder)
    record = json.loads((folder / "loop.json").read_text())
    if record["form"] == "two":
        folder, result = folder / "settle", record["settle"]
    else:
        result = record["result"]
    table = measure.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl", "idd", "clk"])
    rows = [line.split(",") for line in (folder / "phase_error.csv").read_text().split("\n")[1:] if line]
    if not rows:
        sys.exit(f"{folder}/phase_error.csv holds no cycles")

    # thin the waveform for a small file
    keep = max(1, len(table["time"]) // 4000)
    time_us = [value * 1e6 for value in table["time"][::keep]]
    vctrl = table["vctrl"][::keep]

    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time_us, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot([float(row[0]) * 1e6 for row in rows], [float(row[1]) * 1e12 for row in rows], "o-", markersize=2)
    if result.get("offset") is None:
        sys.exit(f"{folder}/loop.json holds no static offset")
    offset_ps, band_ps = result["offset"] * 1e12, loop.LOCK_BAND * 1e12
    lower.axhspan(offset_ps - band_ps, offset_ps + band_ps, color="green", alpha=0.15,
                  label=f"{offset_ps:+.1f} ± {band_ps:.0f} ps, {loop.LOCK_CYCLES} cycles")
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    lower.legend(loc="lower right")
    upper.set_title(f"CUEVA lock at {record['corner']}, band {record['preset']['band']}, trim {record['trim']} "
                    f"({'locked' if result['locked'] else 'not locked'})\n{label}", fontsize=9)
    return save(figure, output)


if __name__ == "__main__":
    sys.exit(main())
