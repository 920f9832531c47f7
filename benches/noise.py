#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    far-end output noise and supply sensitivity
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import outnoise, signoff_env, steps  # noqa: E402
from txmeas import cpu, figures  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

CELLS = ("serialiser", "clkbuf", "dutydet", "mux", "predriver", "driver", "pad", "bias")
DUTY  = 0.45    # the lane's input duty, so the codes are the lane's


def main(argv):
    parser = argparse.ArgumentParser(description="far-end output noise and supply sensitivity")
    parser.add_argument("--local", metavar="CORNER", help="run outside signoff at this corner")
    parser.add_argument("--supply", action="store_true",
                        help="also step vdd_clk and vdd_mux for the path delay (five transients)")
    args = parser.parse_args(argv)
    if args.local:
        header, netlist, run_dir, vdd = signoff_env.local("noise", args.local, CELLS,
                                                           signoff_env.EXTRACTED)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("noise")
    run_dir.mkdir(parents=True, exist_ok=True)

    # model codes, with the far-end noise at them
    model = steps.bench_run("noise", header, netlist, run_dir, vdd, DUTY, ("noise",))
    pre, post, setting = int(model["pre"]), int(model["post"]), int(model["setting"])
    swing = int(model["swing"])
    figures.emit("pre_code", pre)
    figures.emit("post_code", post)
    figures.emit("dcc_code", setting)
    figures.emit("swing_code", swing)
    found = model.get("noise")
    if not isinstance(found, dict) or "noise_mv" not in found:
        raise SystemExit("noise: the model steps hold no noise figures")
    for name, value in found.items():
        figures.emit(name, value)

    if args.supply:
        try:
            supply = outnoise.supply_sensitivity(header, netlist, run_dir / "supply", vdd,
                                                 setting, pre, post, swing=swing)
        except MeasureError as error:
            raise SystemExit(f"noise: {error}") from None
        for name, value in supply.items():
            figures.emit(name, value)
    cpu.emit()

    # the figures are printed first, so a failed run still shows its best values
    if args.supply:
        try:
            outnoise.check_linearity(supply["linearity_pct"])
        except MeasureError as error:
            raise SystemExit(f"noise: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
