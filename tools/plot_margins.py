#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_margins.py    post-code scan and bathtub from model runs
# ----------------------------------------------------------------------------
"""Usage: tools/plot_margins.py OUT.png RUNDIR [RUNDIR ...]

Each RUNDIR is a model bench run folder (signoff's spec/model/CORNER) with
command.log and model/ inside. The corner is the folder's name."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import budget, params  # noqa: E402

EYE_LIMIT_MV = 80.0
OFFSETS_PS = np.arange(-200.0, 200.5, 2.0)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_codes(folder):
    """Trained DCC setting and chosen post code printed by a model run."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SystemExit(f"plot_margins: {log} not found")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    try:
        return int(found["dcc_code"]), int(found["post_code"])
    except (KeyError, ValueError):
        raise SystemExit(f"plot_margins: {log} gives no dcc_code and post_code") from None


def corner_margins(folder):
    setting, post = run_codes(folder)
    model_dir = Path(folder) / "model"
    responses = budget.Responses.load(model_dir / "model_responses.npz")
    values = params.read_params(model_dir / "model_params.txt")
    high = values[f"dcc_high_ps_{setting}"]
    scan = budget.run(responses, high)
    _, tub = budget.bathtub(responses, high, post, OFFSETS_PS)
    return post, scan["heights"], tub


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out = Path(argv[1])
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    ui = budget.PERIOD_PS / 2

    for folder in argv[2:]:
        corner = Path(folder).name
        post, heights, tub = corner_margins(folder)
        codes = sorted(heights)
        left.plot(codes, [heights[code] for code in codes], marker=".", linewidth=1, label=corner)
        right.plot(OFFSETS_PS / ui, np.maximum(tub, -40), linewidth=1,
                   label=f"{corner}, post {post}")

    left.axhline(EYE_LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    left.set_xlabel("post code", fontsize=8)
    left.set_ylabel("PRBS7 eye height (mV)", fontsize=8)
    left.set_title("Eye against post code (model)", fontsize=8)
    right.axhline(-12, color="k", linestyle="--", linewidth=0.8)
    right.set_xlabel("sampling offset from the best phase (UI)", fontsize=8)
    right.set_ylabel("log10 BER estimate", fontsize=8)
    right.set_ylim(-40, 0)
    right.set_title(f"Bathtub (model estimate, {budget.RANDOM_JITTER_PS:g} ps RJ, "
                    f"{budget.NOISE_MV:g} mV noise rms)", fontsize=8)
    for axes in (left, right):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plot_margins: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
