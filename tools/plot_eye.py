#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_eye.py    far-end eye pictures from lane runs
# ----------------------------------------------------------------------------
"""Usage: tools/plot_eye.py RUNDIR [RUNDIR ...] OUT.png

Each RUNDIR is a lane run folder holding lane_eye.npz, one panel each."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def netlist_view(folder, behavioural):
    """What the run simulated, read from the cell netlist that signoff wrote."""
    if behavioural:
        return "behavioural lane"
    cells = Path(folder) / "cells.spice"
    if cells.is_file():
        for line in cells.read_text().splitlines():
            if line.startswith("* mux") and "extracted" in line:
                return "lane, extracted MUX"
    return "schematic lane"


def draw(axes, folder):
    source = Path(folder) / "lane_eye.npz"
    if not source.is_file():
        raise SystemExit(f"plot_eye: {source} not found")
    data = np.load(source)
    t, far, ui = data["t"], data["far"], float(data["ui"])
    start = float(data["centre"]) - ui

    phase = (t - start) % (2 * ui)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(far, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)

    view = netlist_view(folder, bool(data["behavioural"]))
    axes.set_title(f"{str(data['corner'])}, {view}, {int(data['bits'])} bits PRBS7\n"
                   f"height {float(data['height']) * 1e3:.0f} mV, width {float(data['width']):.2f} UI, "
                   f"post code {int(data['post'])}, errors {int(data['errors'])}", fontsize=7)
    axes.set_xlabel("time (ps)", fontsize=7)
    axes.set_ylabel("differential (mV)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(alpha=0.3)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folders, out = argv[1:-1], argv[-1]
    columns = min(len(folders), 3)
    rows = (len(folders) + columns - 1) // columns
    figure, grid = plt.subplots(rows, columns, figsize=(3.4 * columns, 2.6 * rows), dpi=80,
                                squeeze=False)
    for axes, folder in zip(grid.flat, folders):
        draw(axes, folder)
    for axes in list(grid.flat)[len(folders):]:
        axes.axis("off")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
