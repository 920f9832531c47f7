#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py    random jitter of the clock path at the trained setting
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import signoff_env  # noqa: E402
from txmeas import cpu, figures  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

CELLS = ("bias", "clkbuf", "dutydet", "serialiser", "mux", "predriver", "driver", "pad")
DUTY  = 0.45    # the lane's input duty, so the model steps are the lane's


def model_steps(header, netlist, run_dir, vdd):
    """The lane's model steps at this corner, from the shared result when the
    lane or the model bench of the corner ran first."""
    from model import cache, steps

    settings = {"vdd": vdd, "duty": DUTY, "corner": os.environ.get("SIGNOFF_CORNER", ""),
                "real_load": True}
    key = cache.key(ROOT, settings, (header, netlist))

    def compute(folder):
        return steps.run(header, netlist, folder, vdd, duty=DUTY, real_load=True)

    try:
        result, hit = cache.run(ROOT / "build" / "model_cache", key, run_dir / "model", compute)
    except Exception as error:  # every failure of a step ends the bench non-zero
        raise SystemExit(f"jitter: model steps: {type(error).__name__}: {error}") from None
    figures.emit("model_cached", int(hit))
    for name in ("setting", "pre"):
        if not isinstance(result.get(name), int):
            raise SystemExit(f"jitter: the model steps gave no integer {name}")
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="clock path random jitter, stage by stage")
    parser.add_argument("--local", metavar="CORNER", help="run outside signoff at this corner")
    parser.add_argument("--setting", type=int, help="DCC setting in place of the model's")
    args = parser.parse_args(argv)
    if args.local:
        extracted = {"mux": ROOT / "build" / "extracted" / "mux_merged.spice"}
        header, netlist, run_dir, vdd = signoff_env.local("jitter", args.local, CELLS, extracted)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("jitter")
    run_dir.mkdir(parents=True, exist_ok=True)

    if args.setting is None:
        model = model_steps(header, netlist, run_dir, vdd)
        setting, pre = model["setting"], model["pre"]
    else:
        setting, pre = args.setting, 0
    if not 0 <= setting <= 63:
        raise SystemExit(f"jitter: DCC setting {setting} out of range")
    figures.emit("dcc_code", setting)

    from model import jitter
    try:
        result = jitter.clock_jitter(header, netlist, run_dir / "jitter", vdd, setting,
                                     en_pre=int(pre != 0), duty=DUTY)
        for name, value in result["figures"].items():
            figures.emit(name, value)
    except MeasureError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 2
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
