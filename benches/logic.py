#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    self-checking logic bench on the lane model
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402
from txmeas import cpu  # noqa: E402

BENCH_TOP = ROOT / "benches" / "logic" / "logic_tb.sv"
CASES_DIR = ROOT / "tests" / "cases"

# ---- cases ------------------------------------------------------------------
# label, testbench case, parameter set, plusargs
CASES = (
    ("bringup",             "bringup",             "typical",             {}),
    ("enables_on",          "enables_on",          "typical",             {"enables_on": 1, "skip_cal": 1}),
    ("no_converge",         "no_converge",         "out_of_range",        {}),
    ("offset_max",          "offset_max",          "offset40",            {}),
    ("stuck_low",           "stuck_low",           "typical",             {"det_stuck": 0}),
    ("stuck_high",          "stuck_high",          "typical",             {"det_stuck": 1}),
    ("no_clock",            "no_clock",            "typical",             {"clock_dead": 1}),
    ("cal_timeout",         "cal_timeout",         "typical",             {"t_cal": 1000}),
    ("offset15",            "offset15",            "offset15",            {}),
    ("below",               "below",               "below",               {}),
    ("above",               "above",               "above",               {}),
    ("below_plus",          "below_plus",          "below_plus",          {}),
    ("below_minus",         "below_minus",         "below_minus",         {}),
    ("stop_low",            "stop_low",            "typical",             {}),
    ("stop_rails",          "stop_rails",          "stop_rails",          {}),
    ("stop_rails_reversed", "stop_rails_reversed", "stop_rails_reversed", {}),
    ("late_ck312",          "late_ck312",          "typical",             {"ck312_delay": 300}),
    ("no_ck312",            "no_ck312",            "typical",             {"ck312_dead": 1}),
)

# Gearbox phases: ck312 rising edge after a clk_word rising edge (ps), the
# clk_word phase against the 1.25 GHz clock (ps), ck312 start delay (ckp cycles)
GEARBOX = (
    (0,    0,    2),
    (10,   790,  3),
    (400,  400,  3),
    (1500, 100,  4),
    (1610, 6390, 5),
    (2100, 5100, 5),
    (2410, 6390, 2),
    (3100, 100,  2),
)

CASES += tuple(
    (f"gearbox_{phase}ps", "gearbox", "typical",
     {"ck312_phase_ps": phase, "word_phase_ps": word_phase, "ck312_delay": delay})
    for phase, word_phase, delay in GEARBOX
)

CASES += (
    ("prbs7",               "prbs7",               "typical",             {}),
    ("prbs15",              "prbs15",              "typical",             {}),
    ("alternate",           "alternate",           "typical",             {}),
    ("registers",           "registers",           "typical",             {}),
    ("pre_step",            "pre_step",            "typical",             {}),
    ("pre_held",            "pre_held",            "typical",             {}),
    ("pre_plusarg",         "pre_plusarg",         "typical",             {"pre": 5, "enables_on": 1, "skip_cal": 1}),
    ("pre_plusarg_start",   "pre_plusarg_start",   "typical",             {"pre": 5}),
    ("pre_parameter",       "pre_parameter",       "typical",             {}),
    ("swing_codes",         "swing_codes",         "typical",             {}),
    ("swing_held",          "swing_held",          "typical",             {}),
    ("swing_plusarg",       "swing_plusarg",       "typical",             {"swing": 5, "enables_on": 1, "skip_cal": 1}),
    ("swing_parameter",     "swing_parameter",     "typical",             {}),
)

COUNT = re.compile(r"^(checks|failed_checks|assertions) = (\d+)$", re.MULTILINE)


def judge(text):
    """None for a passing case, else the reason it failed."""
    if "end of case" not in text.splitlines():
        return "no end-of-case line"
    counts = {}
    for name, value in COUNT.findall(text):
        if name in counts:
            return f"{name} printed twice"
        counts[name] = int(value)
    for name in ("checks", "failed_checks", "assertions"):
        if name not in counts:
            return f"no {name} line"
    if counts["checks"] == 0:
        return "no checks ran"
    if counts["failed_checks"] or counts["assertions"]:
        return f"{counts['failed_checks']} failed checks, {counts['assertions']} failed assertions"
    return None


def run_case(exe, run_dir, label, bench_case, parameter_set, plusargs):
    params = CASES_DIR / f"model_params_{parameter_set}.txt"
    arguments = {"case": bench_case, "params": params}
    arguments.update(plusargs)
    try:
        text = sim.run(exe, arguments, run_dir, f"logic_{label}.log")
    except sim.ModelError as error:
        return str(error).splitlines()[0]
    return judge(text)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        exe = sim.compile_top("logic_tb", BENCH_TOP, run_dir / "logic_tb.vvp")
    except sim.ModelError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for label, bench_case, parameter_set, plusargs in CASES:
        reason = run_case(exe, run_dir, label, bench_case, parameter_set, plusargs)
        if reason is None:
            print(f"case {label}: pass", flush=True)
        else:
            failures += 1
            print(f"case {label}: FAIL, {reason} (logic_{label}.log)", flush=True)

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
