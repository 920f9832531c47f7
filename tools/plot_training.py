#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_training.py    duty loop training picture from the model
# ----------------------------------------------------------------------------
"""Usage: tools/plot_training.py PARAMS OUT.png [RUNDIR]

PARAMS is a model_params.txt, either from a model bench run or one of the
logic bench sets under tests/cases. RUNDIR holds the model image and the log
(default build/plot_training)."""
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from model import sim  # noqa: E402
from plot_paths import project_path  # noqa: E402

LIMITS = ROOT / "signoff" / "tx.limits.toml"
CASES = ROOT / "tests" / "cases"
DEFAULT_RUN = ROOT / "build" / "plot_training"

SEED = 1
BITS = 6
MIDDLE = 32
SWAP_NAMES = ("A", "B")
COLOURS = ("tab:blue", "tab:orange")
MARKERS = ("o", "s")

Decision = namedtuple("Decision", "time_ns setting swap det_out")

DECISION = re.compile(r"^decision (\d+(?:\.\d*)?) ns setting (\d+) swap ([01]) det_out ([01])$")


class TraceError(RuntimeError):
    """A decision trace that is missing, garbled or not one full search per swap."""


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

def parse_trace(text):
    """Decisions in the order taken, checked against the search the loop runs."""
    decisions = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("decision"):
            continue
        match = DECISION.match(line)
        if not match:
            raise TraceError(f"unreadable trace line {line!r}")
        time_ns, setting, swap, det_out = match.groups()
        if int(setting) > 63:
            raise TraceError(f"setting {setting} outside 0..63 in {line!r}")
        decisions.append(Decision(float(time_ns), int(setting), int(swap), int(det_out)))

    if not decisions:
        raise TraceError("model run printed no decision trace")
    if len(decisions) != 2 * BITS:
        raise TraceError(f"trace holds {len(decisions)} decisions, a full training takes {2 * BITS}")
    if any(later.time_ns <= earlier.time_ns for earlier, later in zip(decisions, decisions[1:])):
        raise TraceError("trace decisions are not in time order")
    for swap in (0, 1):
        part = decisions[swap * BITS:(swap + 1) * BITS]
        if any(decision.swap != swap for decision in part):
            raise TraceError(f"decisions {swap * BITS}..{(swap + 1) * BITS - 1} are not all swap {SWAP_NAMES[swap]}")
        trip(part)
    return decisions


def trip(part):
    """Replay one swap's search; returns its trip, or fails on a setting out of sequence.

    Swap A keeps the trial bit on det_out = 0 and swap B on det_out = 1.
    """
    accepted = 0
    for step, decision in enumerate(part):
        expected = accepted | (MIDDLE >> step)
        if decision.setting != expected:
            raise TraceError(f"swap {SWAP_NAMES[decision.swap]} step {step} tried {decision.setting}, "
                             f"the search would try {expected}")
        if decision.det_out == decision.swap:
            accepted = decision.setting
    return accepted


def final_setting(trip_a, trip_b):
    return (trip_a + trip_b + 1) >> 1


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def corner_of(path):
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    for name in names:
        if name in path.parts[:-1] or path.stem.endswith("_" + name):
            return name
    raise SystemExit(f"plot_training: no corner ({', '.join(names)}) in the path {path}")


def source_label(path):
    corner = corner_of(path)
    if path.resolve().parent == CASES:
        return f"logic bench typed-in {corner} set", corner
    return f"model bench parameters at {corner}", corner


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_training(params, run_dir):
    """Train once with the decision trace on; returns the decisions and the run's result."""
    exe = sim.build(run_dir)
    phase, delay = sim.seeded_phase(SEED)
    plusargs = {
        "params": params,
        "mode": "train",
        "autostart": 1,
        "word_phase_ps": phase,
        "ck312_delay": delay,
        "trace": 1,
    }
    text = sim.run(exe, plusargs, run_dir, "training_trace.log")
    result = sim.parse_train(text)
    decisions = parse_trace(text)

    trips = (trip(decisions[:BITS]), trip(decisions[BITS:]))
    if trips != (result["trip_a"], result["trip_b"]):
        raise TraceError(f"trace gives trips {trips}, the logic reports "
                         f"{(result['trip_a'], result['trip_b'])}")
    if result["setting"] != final_setting(*trips):
        raise TraceError(f"logic reports setting {result['setting']}, the trips give {final_setting(*trips)}")
    return decisions, result


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def draw(decisions, result, params, output):
    label, corner = source_label(params)
    source = project_path(params)
    figure, axes = plt.subplots(figsize=(8.0, 4.5), dpi=100)
    end_us = decisions[-1].time_ns / 1000.0 + 2.5

    # Search steps and decisions
    for swap in (0, 1):
        part = decisions[swap * BITS:(swap + 1) * BITS]
        times = [decision.time_ns / 1000.0 for decision in part]
        settings = [decision.setting for decision in part]
        axes.plot(times, settings, color=COLOURS[swap], linewidth=0.8, alpha=0.5, drawstyle="steps-pre")
        for time, decision in zip(times, part):
            axes.plot(time, decision.setting, linestyle="none", marker=MARKERS[swap], markersize=7,
                      markeredgecolor=COLOURS[swap], markeredgewidth=1.3,
                      markerfacecolor=COLOURS[swap] if decision.det_out else "white")
        axes.text(times[0], 61, f"swap {SWAP_NAMES[swap]}", fontsize=8, color=COLOURS[swap])

    # Trips over their own swap, final setting after training
    swap_b_start = decisions[BITS].time_ns / 1000.0
    spans = ((0.0, swap_b_start), (swap_b_start, decisions[-1].time_ns / 1000.0))
    for swap, key in enumerate(("trip_a", "trip_b")):
        axes.hlines(result[key], *spans[swap], color=COLOURS[swap], linestyle="--", linewidth=1.2)
    axes.hlines(result["setting"], decisions[-1].time_ns / 1000.0, end_us, color="black", linewidth=1.8)
    axes.axvline((decisions[BITS - 1].time_ns / 1000.0 + swap_b_start) / 2, color="grey", linewidth=0.6,
                 linestyle=":")

    handles = [
        Line2D([], [], linestyle="none", marker=MARKERS[0], color=COLOURS[0], label="swap A decision"),
        Line2D([], [], linestyle="none", marker=MARKERS[1], color=COLOURS[1], label="swap B decision"),
        Line2D([], [], linestyle="none", marker="o", markerfacecolor="grey", markeredgecolor="grey",
               label="det_out = 1"),
        Line2D([], [], linestyle="none", marker="o", markerfacecolor="white", markeredgecolor="grey",
               label="det_out = 0"),
        Line2D([], [], color=COLOURS[0], linestyle="--", label=f"trip A = {result['trip_a']}"),
        Line2D([], [], color=COLOURS[1], linestyle="--", label=f"trip B = {result['trip_b']}"),
        Line2D([], [], color="black", linewidth=1.8,
               label=f"final (A + B + 1) >> 1 = {result['setting']}"),
    ]
    axes.legend(handles=handles, loc="lower right", fontsize=7, ncol=2, framealpha=0.9)

    axes.set_title(f"Duty loop training on the model, {corner}\n{label}, "
                   f"seed {SEED}, {result['cycles']} clk_word cycles", fontsize=9)
    axes.set_xlabel("simulation time (µs)", fontsize=8)
    axes.set_ylabel("DCC setting", fontsize=8)
    axes.set_xlim(0.0, end_us)
    axes.set_ylim(-1, 64)
    axes.set_yticks(range(0, 64, 8))
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    figure.text(0.995, 0.005, f"generated by tools/plot_training.py from {source}",
                fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, metadata={"Software": "tools/plot_training.py", "Source": source})
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    params = Path(os.path.abspath(argv[1]))
    if not params.is_file():
        raise SystemExit(f"plot_training: parameter file {argv[1]} not found")
    source_label(params)
    try:
        project_path(params)
    except SystemExit as error:
        raise SystemExit(f"plot_training: {error}") from None
    output = Path(argv[2])
    run_dir = Path(argv[3]) if len(argv) == 4 else DEFAULT_RUN

    try:
        decisions, result = run_training(params, run_dir)
    except (sim.ModelError, TraceError) as error:
        raise SystemExit(f"plot_training: {error}") from None

    output.parent.mkdir(parents=True, exist_ok=True)
    draw(decisions, result, params, output)
    print(f"trip A {result['trip_a']}, trip B {result['trip_b']}, final setting {result['setting']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
