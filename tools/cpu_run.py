#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_run.py    CPU and wall minutes of a command tree
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import shlex
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cpu_table  # noqa: E402

PHASE = re.compile(r"[A-Za-z0-9_.-]+")
MISSING_COMMAND = 127
CLOCK_SLACK = 2.0


class TableError(Exception):
    pass


# ---- measurement -------------------------------------------------------------

def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    """Exit status, CPU seconds and wall seconds of command and its waited-for tree."""
    cpu_before, wall_before = children_seconds(), time.monotonic()
    process = subprocess.Popen(command)

    # A stop request is passed on, and the tree is still measured on the way out
    def forward(number, frame):
        process.send_signal(number)

    previous = {number: signal.signal(number, forward) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        code = process.wait()
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    if code < 0:
        code = 128 - code
    return code, children_seconds() - cpu_before, time.monotonic() - wall_before


# ---- phase log ---------------------------------------------------------------

def append_phase(path, phase, cpu_seconds, wall_seconds):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as log:
        log.write(f"{phase} {cpu_seconds / 60:.3f} {wall_seconds / 60:.3f}\n")


def read_phases(path):
    """[(phase, cpu_min, wall_min)] in the order logged."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no phase log {path}")
    phases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3 or not PHASE.fullmatch(fields[0]):
                raise ValueError
            cpu_min, wall_min = float(fields[1]), float(fields[2])
            if not (0.0 <= cpu_min < 1e6 and 0.0 <= wall_min < 1e6):
                raise ValueError
        except ValueError:
            raise TableError(f"{path} line {number} is not 'PHASE cpu_min wall_min': {line!r}") from None
        phases.append((fields[0], cpu_min, wall_min))
    if not phases:
        raise TableError(f"{path} holds no phase")
    return phases


def phase_table(phases):
    lines = ["| Phase | CPU minutes | Wall minutes |", "|---|---:|---:|"]
    for phase, cpu_min, wall_min in phases:
        lines.append(f"| {phase} | {cpu_min:.1f} | {wall_min:.1f} |")
    cpu_sum = sum(cpu_min for _, cpu_min, _ in phases)
    wall_sum = sum(wall_min for _, _, wall_min in phases)
    lines.append(f"| all phases | {cpu_sum:.1f} | {wall_sum:.1f} |")
    return "\n".join(lines) + "\n"


# ---- whole run ---------------------------------------------------------------

def summary(label, cpu_seconds, wall_seconds, budget_minutes=None, lane_seconds=None):
    text = (f"cpu: {label} took {cpu_seconds / 60:.1f} CPU minutes "
            f"in {wall_seconds / 60:.1f} minutes of wall time")
    if budget_minutes is not None:
        text += f", against a budget of {budget_minutes:g} CPU minutes"
    if lane_seconds is not None:
        text += f", {cpu_seconds / lane_seconds:.1f} times the typical lane's {lane_seconds:.1f} CPU s"
    return text


# ---- main --------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="cpu_run.py", description="CPU minutes of a command tree")
    parser.add_argument("--log", type=Path, help="phase log to append to")
    parser.add_argument("--phase", help="phase name for the log")
    parser.add_argument("--table", type=Path, help="phase log to print after the command")
    parser.add_argument("--budget", type=float, metavar="MINUTES", help="CPU minutes the run may take")
    parser.add_argument("--lane", type=Path, metavar="RUN",
                        help="sign-off run whose typical lane's CPU is the yardstick")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.command[:1] == ["--"]:
        args.command = args.command[1:]
    if not args.command:
        parser.error("no command given")
    if (args.log is None) != (args.phase is None):
        parser.error("--log and --phase go together")
    if args.phase is not None and not PHASE.fullmatch(args.phase):
        parser.error(f"phase {args.phase!r} is not one word of letters, digits, _ . -")
    if args.budget is not None and not 0.0 < args.budget < 1e6:
        parser.error(f"budget {args.budget:g} is no number of CPU minutes")
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    label = shlex.join(args.command)

    # Some file systems keep modification times in whole or even seconds
    start = time.time() - CLOCK_SLACK
    try:
        code, cpu_seconds, wall_seconds = run(args.command)
    except OSError as error:
        print(f"cpu: cannot run {label}: {error}", file=sys.stderr)
        return MISSING_COMMAND

    if args.log is not None:
        append_phase(args.log, args.phase, cpu_seconds, wall_seconds)
    if args.table is not None:
        try:
            print(phase_table(read_phases(args.table)), flush=True)
        except TableError as error:
            print(f"cpu: {error}", file=sys.stderr)
            code = code or 1
    lane_seconds = None
    if args.lane is not None:
        try:
            lane_seconds = cpu_table.lane_seconds(args.lane, since=start)
        except (cpu_table.TableError, OSError) as error:
            print(f"cpu: the ratio to the typical lane's CPU could not be read: {error}",
                  file=sys.stderr, flush=True)
            code = code or 1
    print(summary(label, cpu_seconds, wall_seconds, args.budget, lane_seconds), flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
