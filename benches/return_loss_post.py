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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        data = wave.read_wrdata_ac(folder / "rl_zdiff.txt", ["zdiff"])
        least, at_freq = rloss.min_return_loss(data["f"], data["zdiff"], F_LOW, F_HIGH, Z0)
        wide, wide_freq = rloss.min_return_loss(data["f"], data["zdiff"], F_LOW, data["f"][-1], Z0)
        figures.emit("rl_min_db", least)
        figures.emit("rl_min_freq_hz", at_freq)
        figures.emit("rl_min_to_5g_db", wide)
        figures.emit("rl_min_to_5g_freq_hz", wide_freq)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"return_loss_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
