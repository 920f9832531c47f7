#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    far-end output noise and supply sensitivity
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import outnoise, signoff_env  # noqa: E402
from txmeas import cpu, figures  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

DUTY = 0.45


def model_codes(header, netlist, run_dir, vdd):
    """DCC setting and (pre, post) of the model steps at this corner.

    The key is the lane's, real-load run included, so the lane, model and
    noise benches of one corner run the steps once between them.
    """
    from model import cache, steps

    settings = {"vdd": vdd, "duty": DUTY, "corner": os.environ.get("SIGNOFF_CORNER", ""),
                "real_load": True}
    wanted = cache.key(ROOT, settings, (header, netlist))

    def compute(folder):
        return steps.run(header, netlist, folder, vdd, duty=DUTY, real_load=True)

    try:
        result, hit = cache.run(ROOT / "build" / "model_cache", wanted, run_dir / "model", compute)
    except Exception as error:  # every failure of a step ends the bench non-zero
        raise SystemExit(f"noise: model steps: {type(error).__name__}: {error}") from None
    figures.emit("model_cached", int(hit))
    for key in ("pre", "post", "setting"):
        if not isinstance(result.get(key), (int, np.integer)):
            raise SystemExit(f"noise: the model steps gave no integer {key}")
    return int(result["pre"]), int(result["post"]), int(result["setting"])


def main():
    header, netlist, run_dir, vdd = signoff_env.read("noise")
    run_dir.mkdir(parents=True, exist_ok=True)
    pre, post, setting = model_codes(header, netlist, run_dir, vdd)
    model_cpu = cpu.process_seconds()
    if not (0 <= post <= 15 and 0 <= setting <= 63 and 0 <= pre <= 7):
        raise SystemExit(f"noise: codes pre {pre}, post {post}, setting {setting} out of range")
    figures.emit("pre_code", pre)
    figures.emit("post_code", post)
    figures.emit("dcc_code", setting)

    try:
        noise = outnoise.far_end_noise(header, netlist, run_dir / "noise", vdd, pre, post)
        supply = outnoise.supply_sensitivity(header, netlist, run_dir / "supply", vdd, setting,
                                             pre, post)
    except MeasureError as error:
        raise SystemExit(f"noise: {error}") from None
    for name, value in {**noise, **supply}.items():
        figures.emit(name, value)
    for path in (run_dir / "noise").glob("*.raw"):
        path.unlink()
    # the model steps' share, which a cache hit leaves near zero
    figures.emit("model_cpu_s", model_cpu, fmt="%.2f")
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
