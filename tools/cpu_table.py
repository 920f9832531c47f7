#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py    CPU seconds by bench of finished sign-off runs
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

RUNS = (Path("build/signoff/tx"), Path("build/signoff/mux"))
LANE = Path("spec/lane/typical")
RUN_LOGS = ("run.log", "command.log")
FIGURE_LOGS = ("post.log", "command.log")
CPU_LINE = re.compile(r"cpu_s\s*=\s*(.*)")


class TableError(Exception):
    pass


# ---- reading -----------------------------------------------------------------

def report_name(run):
    """The configuration's name from a finished run's report.json."""
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"{path} is missing, so {run} is no finished sign-off run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or "verdict" not in report:
        raise TableError(f"{path} holds no name and verdict")
    return report["name"]


def run_seconds(folder):
    """cpu_s of one run folder, or None where none was printed.

    Command benches print their CPU time so far, so the last line counts.
    """
    seconds = None
    for name in FIGURE_LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = CPU_LINE.fullmatch(line.strip())
            if not match:
                continue
            try:
                value = float(match[1])
            except ValueError:
                raise TableError(f"{path}: cpu_s is not a number: {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0.0:
                raise TableError(f"{path}: cpu_s is {value}")
            seconds = value
    return seconds


def bench_runs(run):
    """{(group, bench): [cpu_s or None per run]} of one sign-off run folder.

    Runs sit in spec/BENCH/WHERE. A group is the path in front of spec, empty
    for the rows and set for a check that reruns them, such as a fault.
    """
    found = {}
    folders = sorted({log.parent for name in RUN_LOGS for log in run.rglob(name)})
    for folder in folders:
        parts = folder.relative_to(run).parts
        if "spec" not in parts:
            continue
        index = len(parts) - 1 - parts[::-1].index("spec")
        if len(parts) != index + 3:
            raise TableError(f"{folder} is no spec/BENCH/WHERE run folder")
        group = "/".join(parts[:index])
        found.setdefault((group, parts[index + 1]), []).append(run_seconds(folder))
    return found


def lane_seconds(run, since=None):
    """cpu_s of the lane at typical in a finished sign-off run.

    A report older than since belongs to an earlier run, whose lane ran on
    other circuits or another machine.
    """
    report_name(run)
    if since is not None and (run / "report.json").stat().st_mtime < since:
        raise TableError(f"{run / 'report.json'} is older than this run")
    folder = run / LANE
    if not folder.is_dir():
        raise TableError(f"{folder} is missing, so {run} ran no lane at typical")
    seconds = run_seconds(folder)
    if seconds is None:
        raise TableError(f"{folder} printed no cpu_s")
    if seconds == 0.0:
        raise TableError(f"{folder}: cpu_s is 0")
    return seconds


# ---- table -------------------------------------------------------------------

def seconds_cell(values):
    printed = [value for value in values if value is not None]
    if not printed:
        return "not printed"
    if len(printed) < len(values):
        return f"not printed in {len(values) - len(printed)} of {len(values)} runs"
    return f"{sum(printed):.1f}"


def table(runs):
    lines = ["| Configuration | Bench | Runs | CPU seconds |", "|---|---|---:|---:|"]
    total, missing, count = 0.0, 0, 0
    for run in runs:
        name = report_name(run)
        found = bench_runs(run)
        if not found:
            raise TableError(f"{run} holds no bench runs under spec")
        for (group, bench), values in sorted(found.items()):
            label = f"{bench} ({group})" if group else bench
            lines.append(f"| {name} | {label} | {len(values)} | {seconds_cell(values)} |")
            total += sum(value for value in values if value is not None)
            missing += sum(value is None for value in values)
            count += len(values)
    note = f" ({missing} of {count} runs not printed)" if missing else ""
    lines.append(f"| all | all benches | {count} | {total:.1f}{note} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds by bench of finished sign-off runs.")
    parser.add_argument("runs", nargs="*", type=Path, default=list(RUNS),
                        help="run folders (default build/signoff/tx build/signoff/mux)")
    args = parser.parse_args(argv)
    try:
        print(table(args.runs), end="")
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
