#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    tx_logic through ORFS, route and slack figures
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, figures  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_PATH  = Path("ihp-sg13g2") / "tx_logic" / "base"
CORNERS     = ("slow", "fast")
CHECKS      = ("setup", "hold")
TIMEOUT_MIN = 35

ROUTE_METRIC = "detailedroute__route__drc_errors"
ROUTE_LOG    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)")
SECTION      = re.compile(r"==== (\S+) (\S+)")
SLACK        = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
SLACK_WORD   = re.compile(r"(^|\s)slack\b")
PATH_CORNER  = re.compile(r"Corner: (\S+)")
PATH_TYPE    = re.compile(r"Path Type: (\S+)")
PATH_DELAY   = {"setup": "max", "hold": "min"}


class FlowError(MeasureError):
    """Raised when the flow fails or one of its reports is missing or garbled."""


# ============================================================================
# Report readers
# ============================================================================

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


# ---- detailed route ----------------------------------------------------------

def route_violations(metrics_text, log_text):
    """Violations left by the final detailed route, as its metrics and its log give them."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} is {value!r}, not a count")

    counts = ROUTE_LOG.findall(log_text)
    if not counts:
        raise FlowError("the route log reports no violation count")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowError(f"garbled violation count {counts[-1]!r} in the route log")
    if int(last) != value:
        raise FlowError(f"the route log ends with {last} violations but the metrics give {value}")
    return value


# ---- derate ------------------------------------------------------------------
# A global line without -cell_delay, -net_delay or -cell_check covers cell and
# net delays alike, which is how write_sdc merges equal factors. A line on a
# subset (an edge, clock or data paths, or named objects) can only lower the
# figure, because it cannot establish the derate for every path.

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                "-rise", "-fall", "-clock", "-data"}
SUBSET_FLAGS = {"-rise", "-fall", "-clock", "-data"}


def derate_pct(sdc_text):
    """Least early or late derate on cell and net delays, in percent."""
    whole = {}
    least = math.inf
    for number, line in enumerate(sdc_text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        unknown = set(flags) - DERATE_FLAGS
        if unknown:
            raise FlowError(f"line {number}: unknown derate option {sorted(unknown)[0]}")
        if not values:
            raise FlowError(f"line {number}: derate without a factor")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"line {number}: garbled derate factor {values[0]!r}") from None
        if not math.isfinite(factor) or factor <= 0.0:
            raise FlowError(f"line {number}: derate factor {factor} out of range")
        if ("-early" in flags) == ("-late" in flags):
            raise FlowError(f"line {number}: derate needs exactly one of -early and -late")

        side = "early" if "-early" in flags else "late"
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        if not kinds:
            kinds = ["cell_delay", "net_delay"]
        margin = (1.0 - factor if side == "early" else factor - 1.0) * 100.0
        least = min(least, margin)
        if len(values) == 1 and not SUBSET_FLAGS & set(flags):
            for kind in kinds:
                whole[(side, kind)] = margin

    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in whole]
    if missing:
        raise FlowError(f"the SDC sets no global derate for {', '.join(missing)}")
    return round(max(0.0, min(least, *whole.values())), 6)


# ---- slack at each corner ----------------------------------------------------

def corner_slacks(report_text, corners=CORNERS):
    """Worst setup and hold slack of each corner from the corners report, in ns."""
    found = {}
    section = None
    path_corner = path_type = None
    for number, line in enumerate(report_text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("===="):
            match = SECTION.fullmatch(stripped)
            if not match or match.group(1) not in corners or match.group(2) not in CHECKS:
                raise FlowError(f"line {number}: garbled section title {stripped!r}")
            section = match.groups()
            if section in found:
                raise FlowError(f"line {number}: {section[0]} {section[1]} reported twice")
            found[section] = []
            path_corner = path_type = None
            continue
        if section is None:
            continue
        if stripped.startswith(("Error", "[ERROR", "No paths")):
            raise FlowError(f"line {number}: {stripped!r} under {section[0]} {section[1]}")

        match = PATH_CORNER.fullmatch(stripped)
        if match:
            path_corner = match.group(1)
            continue
        match = PATH_TYPE.fullmatch(stripped)
        if match:
            path_type = match.group(1)
            continue
        if not SLACK_WORD.search(stripped):
            continue

        match = SLACK.fullmatch(line)
        if not match:
            raise FlowError(f"line {number}: garbled slack line {stripped!r}")
        if path_corner != section[0] or path_type != PATH_DELAY[section[1]]:
            raise FlowError(f"line {number}: a {path_corner} {path_type} path under "
                            f"{section[0]} {section[1]}")
        found[section].append(float(match.group(1)))
        path_corner = path_type = None

    slacks = {}
    for corner in corners:
        for check in CHECKS:
            values = found.get((corner, check))
            if values is None:
                raise FlowError(f"no {corner} {check} section in the corners report")
            if not values:
                raise FlowError(f"no path under {corner} {check}")
            slacks[(corner, check)] = min(values)
    return slacks


# ============================================================================
# Flow run
# ============================================================================

def run_flow(work, timeout_min=TIMEOUT_MIN):
    log = work / "flow.log"
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            result = subprocess.run([str(FLOW_SCRIPT), str(work)], stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout_min * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran past {timeout_min} minutes, see {log}") from None
    except OSError as error:
        raise FlowError(f"the flow script did not start: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed ({result.returncode}), see {log}")
    return time.monotonic() - start


def measure(work):
    reports = work / "reports" / STAGE_PATH
    results = work / "results" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH

    values = {
        "route_violations": route_violations(read_text(logs / "5_2_route.json"),
                                             read_text(logs / "5_2_route.log")),
        "derate_pct": derate_pct(read_text(results / "6_final.sdc")),
    }
    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="tx_logic through the stock ORFS flow.")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a finished run without running the flow")
    args = parser.parse_args(argv)

    work = (args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reports_only:
            seconds = run_flow(work)
            print(f"flow: finished in {seconds / 60:.1f} min", file=sys.stderr)
        values = measure(work)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures.emit("route_violations", values["route_violations"], "%d")
    figures.emit("derate_pct", values["derate_pct"], "%.2f")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            figures.emit(name, values[name], "%.4f")
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
