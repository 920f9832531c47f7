#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# return_loss_post.py    least differential return loss of driver and pads
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, figures, rloss, wave  # noqa: E402

F_LOW = 10e6
F_HIGH = 1.25e9
Z0 = 100.0
SWING_CODES = (0, 15)


def code_figures(path):
    """(least return loss to F_HIGH, its frequency, least to the end, its frequency)."""
    data = wave.read_wrdata_ac(path, ["zdiff"])
    least, at_freq = rloss.min_return_loss(data["f"], data["zdiff"], F_LOW, F_HIGH, Z0)
    wide, wide_freq = rloss.min_return_loss(data["f"], data["zdiff"], F_LOW, data["f"][-1], Z0)
    return least, at_freq, wide, wide_freq


def measure(folder, codes=SWING_CODES):
    """Figures of each swing code's run, and the worse of them under the plain names."""
    found = {code: code_figures(Path(folder) / f"rl_zdiff_swing{code:02d}.txt") for code in codes}
    results = {f"rl_min_swing{code}_db": value[0] for code, value in found.items()}
    band = min(found.values(), key=lambda value: value[0])
    wide = min(found.values(), key=lambda value: value[2])
    results["rl_min_db"], results["rl_min_freq_hz"] = band[:2]
    results["rl_min_to_5g_db"], results["rl_min_to_5g_freq_hz"] = wide[2:]
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        for name, value in measure(folder).items():
            figures.emit(name, value)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"return_loss_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
