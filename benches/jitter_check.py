#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter_check.py    stage jitter sum against a noisy transient
# ----------------------------------------------------------------------------
import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, signoff_env  # noqa: E402
from txmeas import cpu, figures, wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

EDGES   = 1000            # edges of each direction at the end of the chain
ENDPOINT = "xmain_xl1_ks"  # source node of the main core's first latch
STEP    = 10e-12          # s, largest time step of the long runs


def run_pair(run_dir, decks):
    """Run the noisy and the clean deck side by side, one thread each."""
    running = []
    for name, text in decks.items():
        (run_dir / f"{name}.sp").write_text(text)
        log = open(run_dir / f"{name}.log", "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    for name, log, process in running:
        code = process.wait()
        log.close()
        text = (run_dir / f"{name}.log").read_text(errors="replace").lower()
        if code != 0 or any(marker in text for marker in blocks.LOG_FAILURES):
            raise SystemExit(f"jitter_check: {name} failed, see {run_dir / name}.log")


def main(argv):
    from jitter import CELLS, DUTY, model_steps
    from model import jitter

    parser = argparse.ArgumentParser(description="stage jitter sum against a noisy transient")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--setting", type=int, help="DCC setting in place of the model's")
    parser.add_argument("--edges", type=int, default=EDGES)
    args = parser.parse_args(argv)
    extracted = {"mux": ROOT / "build" / "extracted" / "mux_merged.spice"}
    header, netlist, run_dir, vdd = signoff_env.local("jitter-check", args.corner, CELLS,
                                                      extracted)
    if args.setting is None:
        model = model_steps(header, netlist, run_dir, vdd)
        setting, pre = model["setting"], model["pre"]
    else:
        setting, pre = args.setting, 0
    figures.emit("dcc_code", setting)

    # stages one by one
    try:
        result = jitter.clock_jitter(header, netlist, run_dir / "stages", vdd, setting,
                                     en_pre=int(pre != 0), duty=DUTY)
    except MeasureError as error:
        raise SystemExit(f"jitter_check: {error}")
    for name, value in result["figures"].items():
        figures.emit(name, value)

    # the chain with every stage's noise, and without
    inject = {name: stage["injection"] for name, stage in result["stages"].items()}
    for name, (ts, sigma) in inject.items():
        figures.emit(f"inject_{name}_mv", sigma * 1e3)
        figures.emit(f"inject_{name}_hold_ps", ts * 1e12)
    cycles = math.ceil(args.edges) + 2
    stop = jitter.TRAN_FROM + cycles * blocks.PERIOD
    decks = {}
    for name, noisy in (("noisy", True), ("clean", False)):
        cells = jitter.write_cells(run_dir, netlist, inject if noisy else None,
                                   f"cells_{name}.spice")
        decks[name] = jitter.slope_deck(header, netlist, cells, vdd, setting, int(pre != 0), DUTY,
                                        stop=stop, probes=(ENDPOINT,), name=name, step=STEP,
                                        input_noise=inject["input"] if noisy else None)
    run_pair(run_dir, decks)

    spread = {}
    for name in decks:
        data = wave.read_wrdata(run_dir / f"{name}.txt", [ENDPOINT])
        level = result["edges"][ENDPOINT][0]
        rising, falling = jitter.edge_times(data["t"], data[ENDPOINT], level, jitter.TRAN_FROM)
        if min(rising.size, falling.size) < args.edges:
            raise SystemExit(f"jitter_check: {name} run gave {rising.size} rising and "
                             f"{falling.size} falling edges, expected {args.edges}")
        spread[name] = [jitter.tie_rms(times[:args.edges]) for times in (rising, falling)]
        figures.emit(f"tie_{name}_rise_ps", spread[name][0] * 1e12)
        figures.emit(f"tie_{name}_fall_ps", spread[name][1] * 1e12)
    for index, edge in enumerate(("rise", "fall")):
        noisy, clean = spread["noisy"][index], spread["clean"][index]
        rj = math.sqrt(max(noisy ** 2 - clean ** 2, 0.0))
        figures.emit(f"rj_transient_{edge}_ps", rj * 1e12)
        figures.emit(f"rj_transient_{edge}_over_sum", rj * 1e12 / result["figures"]["rj_ps"])
    figures.emit("edges", args.edges)
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
