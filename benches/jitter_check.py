#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter_check.py    stage jitter sum against a noisy transient
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from model import blocks, signoff_env  # noqa: E402
from txmeas import cpu, figures, wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

EDGES   = 1000            # edges at the end of the chain, half of them rising
# The reference run keeps every random source with its sigma at zero, so its
# time steps break at the same instants and its edge spread is the
# simulator's own.
ENDPOINT = "xmain_xl1_ks"  # source node of the main core's first latch
STEP    = 10e-12          # s, largest time step of the long runs


def run_decks(run_dir, decks):
    """Run the decks side by side, one thread each, and wait for both."""
    running = {}
    for name, text in decks.items():
        (run_dir / f"{name}.sp").write_text(text)
        log = open(run_dir / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in running.items():
        code = process.wait()
        log.close()
        text = (run_dir / f"{name}.log").read_text(errors="replace").lower()
        if code != 0 or any(marker in text for marker in blocks.LOG_FAILURES):
            failed.append(name)
    if failed:
        raise SystemExit(f"jitter_check: {', '.join(failed)} failed, see the logs in {run_dir}")


def compare(run_dir, result, count):
    """Edge spread of both runs, and the spread that the random sources add.

    Both runs break their time steps at the same instants, so the simulator's
    own error and the path's slow settling after the start are the same edge
    for edge, and the difference of the two runs' edge times is the injected
    noise alone.
    """
    from model import jitter

    level = result["edges"][ENDPOINT][0]
    edges = {}
    for name in ("noisy", "floor"):
        data = wave.read_wrdata(run_dir / f"{name}.txt", [ENDPOINT])
        rising, falling = jitter.edge_times(data["t"], data[ENDPOINT], level, jitter.TRAN_FROM)
        if min(rising.size, falling.size) < count:
            raise SystemExit(f"jitter_check: {name} run gave {rising.size} rising and "
                             f"{falling.size} falling edges, expected {count} of each")
        edges[name] = (rising[:count], falling[:count])
        figures.emit(f"tie_{name}_rise_ps", jitter.tie_rms(rising[:count]) * 1e12)
        figures.emit(f"tie_{name}_fall_ps", jitter.tie_rms(falling[:count]) * 1e12)
    for index, edge in enumerate(("rise", "fall")):
        shift = edges["noisy"][index] - edges["floor"][index]
        if np.max(np.abs(shift)) > blocks.PERIOD / 8:
            raise SystemExit(f"jitter_check: {edge} edges of the two runs do not pair up")
        rj = jitter.tie_rms(np.arange(count) * blocks.PERIOD + shift)
        figures.emit(f"rj_transient_{edge}_ps", rj * 1e12)
        figures.emit(f"rj_transient_{edge}_over_sum", rj * 1e12 / result["figures"]["rj_ps"])


def main(argv):
    from jitter import CELLS, DUTY
    from model import jitter, steps

    parser = argparse.ArgumentParser(description="stage jitter sum against a noisy transient")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--setting", type=int, help="DCC setting in place of the model's")
    parser.add_argument("--edges", type=int, default=EDGES)
    args = parser.parse_args(argv)
    header, netlist, run_dir, vdd = signoff_env.local("jitter-check", args.corner, CELLS,
                                                      signoff_env.EXTRACTED)
    if args.setting is None:
        model = steps.bench_run("jitter_check", header, netlist, run_dir, vdd, DUTY, ())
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
    silent = {name: (ts, 0.0) for name, (ts, _) in inject.items()}
    count = args.edges // 2
    stop = jitter.TRAN_FROM + (count + 2) * blocks.PERIOD
    decks = {}
    for name, sources in (("noisy", inject), ("floor", silent)):
        cells = jitter.write_cells(run_dir, netlist, sources, f"cells_{name}.spice")
        decks[name] = jitter.slope_deck(header, netlist, cells, vdd, setting, int(pre != 0), DUTY,
                                        stop=stop, probes=(ENDPOINT,), name=name, step=STEP,
                                        input_noise=sources["input"])
    run_decks(run_dir, decks)

    compare(run_dir, result, count)
    figures.emit("edges", args.edges)
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
