#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_margins.py    swing scan and bathtub from model runs
# ----------------------------------------------------------------------------
"""Usage: tools/plot_margins.py OUT.png RUNDIR [RUNDIR ...]

Each RUNDIR is a model bench run folder (signoff's spec/model/CORNER) with
command.log and model/ inside. The corner is the folder's name."""
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from model import budget, params  # noqa: E402
from plot_paths import common_path  # noqa: E402

EYE_LIMIT_MV = 80.0
OFFSETS_PS = np.arange(-190.0, 190.5, 2.0)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# model bench figures that the picture reads
CODES = ("dcc_code", "swing_code", "pre_code", "post_code")
SPREAD = ("ber_rj_ps", "ber_noise_mv", "ber_rx_noise_mv", "ber_ripple_ps", "target_eye_mv")


def run_figures(folder):
    """Trained DCC setting, picked codes and the estimate's spread printed by a model run."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SystemExit(f"plot_margins: {log} not found")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    try:
        values = {name: int(found[name]) for name in CODES}
        values.update({name: float(found[name]) for name in SPREAD})
    except (KeyError, ValueError):
        raise SystemExit(f"plot_margins: {log} gives no {', '.join(CODES + SPREAD)}") from None
    if not all(math.isfinite(values[name]) and values[name] >= 0 for name in SPREAD):
        raise SystemExit(f"plot_margins: {log} gives a spread that is not a finite number")
    return values


def corner_margins(folder):
    """Best eye at each swing code, and the bathtub at the picked codes with the DJ in."""
    figures = run_figures(folder)
    model_dir = Path(folder) / "model"
    try:
        responses = budget.load_responses(model_dir / "model_responses.npz")
    except budget.BudgetError as error:
        raise SystemExit(f"plot_margins: {error}") from None
    if not isinstance(responses, budget.SwingResponses):
        raise SystemExit(f"plot_margins: {model_dir} holds responses of one swing code")
    values = params.read_params(model_dir / "model_params.txt")
    high = values[f"dcc_high_ps_{figures['dcc_code']}"]
    _, _, _, heights, _ = budget.search(responses, high)
    best = {swing: max(height for key, height in heights.items() if key[0] == swing)
            for swing in budget.SWING_CODES}
    noise = math.hypot(figures["ber_noise_mv"], figures["ber_rx_noise_mv"])
    _, tub = budget.bathtub(responses, high, figures["post_code"], OFFSETS_PS,
                            jitter_ps=figures["ber_rj_ps"], noise_mv=noise,
                            dj_ps=figures["ber_ripple_ps"], pre=figures["pre_code"],
                            swing=figures["swing_code"])
    return figures, best, tub


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out = Path(argv[1])
    try:
        source = common_path(argv[2:])
    except SystemExit as error:
        raise SystemExit(f"plot_margins: {error}") from None
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    ui = budget.PERIOD_PS / 2

    target = None
    for folder in argv[2:]:
        corner = Path(folder).name
        figures, best, tub = corner_margins(folder)
        target = figures["target_eye_mv"]
        codes = sorted(best)
        line, = left.plot(codes, [best[code] for code in codes], marker=".", linewidth=1,
                          label=corner)
        left.plot([figures["swing_code"]], [best[figures["swing_code"]]], marker="o",
                  fillstyle="none", color=line.get_color())
        right.plot(OFFSETS_PS / ui, np.maximum(tub, -40), linewidth=1,
                   label=f"{corner}, swing {figures['swing_code']}, pre {figures['pre_code']}, "
                         f"post {figures['post_code']}, RJ {figures['ber_rj_ps']:.2f} ps, "
                         f"DJ {figures['ber_ripple_ps']:.1f} ps")

    left.axhline(EYE_LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    left.axhline(target, color="grey", linestyle=":", linewidth=0.8)
    left.set_xlabel("swing code", fontsize=8)
    left.set_ylabel("PRBS7 eye height (mV)", fontsize=8)
    left.set_title("Best eye against swing code, pick circled (model)", fontsize=8)
    right.axhline(-12, color="k", linestyle="--", linewidth=0.8)
    right.set_xlabel("sampling offset from the best phase (UI)", fontsize=8)
    right.set_ylabel("log10 BER estimate", fontsize=8)
    right.set_ylim(-40, 0)
    right.set_title("Bathtub (model estimate, RJ, noise and ripple DJ)", fontsize=8)
    for axes in (left, right):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    figure.text(0.995, 0.005, f"generated by tools/plot_margins.py from {source}",
                fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "tools/plot_margins.py", "Source": source})
    print(f"plot_margins: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
