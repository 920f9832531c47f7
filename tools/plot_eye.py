#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_eye.py    far-end eye picture from a lane run
# ----------------------------------------------------------------------------
"""Usage: tools/plot_eye.py RUNDIR OUT.png

RUNDIR is a lane run folder holding lane_eye.npz."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    source = Path(argv[1]) / "lane_eye.npz"
    if not source.is_file():
        raise SystemExit(f"plot_eye: {source} not found")
    data = np.load(source)
    t, far, ui = data["t"], data["far"], float(data["ui"])
    start = float(data["centre"]) - ui

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    phase = (t - start) % (2 * ui)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(far, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)

    view = "behavioural" if bool(data["behavioural"]) else "schematic"
    axes.set_title(f"Far-end eye, {str(data['corner'])}, {view} lane, {int(data['bits'])} bits PRBS7\n"
                   f"height {float(data['height']) * 1e3:.0f} mV, width {float(data['width']):.2f} UI, "
                   f"post code {int(data['post'])}, errors {int(data['errors'])}", fontsize=8)
    axes.set_xlabel("time (ps)", fontsize=8)
    axes.set_ylabel("differential (mV)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
