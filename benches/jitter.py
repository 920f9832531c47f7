#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py    random jitter of the clock path at the trained setting
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import signoff_env  # noqa: E402
from txmeas import cpu, figures  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

CELLS = ("bias", "clkbuf", "dutydet", "serialiser", "mux", "predriver", "driver", "pad")
DUTY  = 0.45    # the lane's input duty, so the codes are the lane's


def main(argv):
    parser = argparse.ArgumentParser(description="clock path random jitter, stage by stage")
    parser.add_argument("--local", metavar="CORNER", help="run outside signoff at this corner")
    parser.add_argument("--setting", type=int, help="DCC setting in place of the model's")
    args = parser.parse_args(argv)
    if args.local:
        header, netlist, run_dir, vdd = signoff_env.local("jitter", args.local, CELLS,
                                                           signoff_env.EXTRACTED)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("jitter")
    run_dir.mkdir(parents=True, exist_ok=True)

    # model codes, with the jitter at the trained setting
    if args.setting is None:
        from model import steps
        model = steps.bench_run("jitter", header, netlist, run_dir, vdd, DUTY, ("jitter",))
        figures.emit("dcc_code", model["setting"])
        found = model.get("jitter")
        if not isinstance(found, dict) or "rj_ps" not in found:
            raise SystemExit("jitter: the model steps hold no jitter figures")
        for name, value in found.items():
            figures.emit(name, value)
        cpu.emit()
        return 0

    if not 0 <= args.setting <= 63:
        raise SystemExit(f"jitter: DCC setting {args.setting} out of range")
    figures.emit("dcc_code", args.setting)
    from model import jitter
    try:
        result = jitter.clock_jitter(header, netlist, run_dir / "jitter", vdd, args.setting,
                                     en_pre=0, duty=DUTY)
    except MeasureError as error:
        raise SystemExit(f"jitter: {error}") from None
    for name, value in result["figures"].items():
        figures.emit(name, value)
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
