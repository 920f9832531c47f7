#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py    four-state reset test of tx_logic in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from txmeas import cpu, figures  # noqa: E402

BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = ROOT / "rtl"
TOP = "reset_tb"
TIMEOUT_S = 120

# rst_n falls at time 0 in one build and is low from before time 0 in the
# other, where only a reset that needs no edge of rst_n clears the ck312 domain
BUILDS = (
    ("edge", ()),
    ("level", ("LEVEL_RESET",)),
)

# Power-up as the register defaults give it, and as the lane starts it
CONFIGURATIONS = (
    ("defaults", ()),
    ("lane", ("+autostart=1", "+skip_cal=1", "+manual=1")),
    ("lane_operating_point", ("+enables_on=1", "+skip_cal=1", "+manual=1", "+ser_rst_delay=1",
                              "+pre=2", "+swing=5")),
)

RESULTS = ("unknown_outputs", "wrong_values", "reset_checks")
RESULT = re.compile(r"(unknown_outputs|wrong_values|reset_checks)\s*=\s*(\S*)")
UNKNOWN_BIT = re.compile(r"unknown: [a-z0-9_]+\[\d+\]")
WRONG_VALUE = re.compile(r"wrong: [a-z0-9_]+")


class ResetError(RuntimeError):
    """Raised when the test cannot run or its output cannot be read."""


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def parse(text):
    """Read unknown_outputs, wrong_values and reset_checks from one bench run."""
    values = {}
    listed = {"unknown_outputs": 0, "wrong_values": 0}
    for line in text.splitlines():
        line = line.strip()
        if UNKNOWN_BIT.fullmatch(line):
            listed["unknown_outputs"] += 1
            continue
        if WRONG_VALUE.fullmatch(line):
            listed["wrong_values"] += 1
            continue
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if match.end() != len(line) or not value.isdigit():
            raise ResetError(f"garbled result line {line!r}")
        if name in values:
            raise ResetError(f"{name} printed twice")
        values[name] = int(value)

    for name in RESULTS:
        if name not in values:
            raise ResetError(f"no {name} line in the bench output")
    if values["reset_checks"] == 0:
        raise ResetError("the bench made no checks")

    # Each unknown bit and each wrong value is also listed by name
    for name, count in listed.items():
        if count != values[name]:
            raise ResetError(f"{name} = {values[name]} but {count} listed")
    return values


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run(command, log, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ResetError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ResetError(f"{command[0]} ran past {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def compile_bench(rtl, work, build, defines):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetError(f"no SystemVerilog sources in {rtl}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")

    executable = work / f"reset_{build}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(executable), "-s", TOP]
    command += [f"-D{define}" for define in defines]
    run(command + [str(BENCH)] + [str(path) for path in sources], work / f"compile_{build}.log")
    return executable


def measure(rtl, work):
    """Unknown output bits, wrong reset values and checks, summed over every build
    and configuration."""
    work.mkdir(parents=True, exist_ok=True)
    total = dict.fromkeys(RESULTS, 0)
    for build, defines in BUILDS:
        executable = compile_bench(rtl, work, build, defines)
        for name, plusargs in CONFIGURATIONS:
            output = run(["vvp", "-n", str(executable), *plusargs], work / f"reset_{build}_{name}.log")
            values = parse(output)
            for line in output.splitlines():
                if UNKNOWN_BIT.fullmatch(line.strip()) or WRONG_VALUE.fullmatch(line.strip()):
                    print(f"reset: {build} {name}: {line.strip()}", file=sys.stderr)
            for key in total:
                total[key] += values[key]
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Four-state reset test of tx_logic.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the tx_logic sources")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/reset)")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        total = measure(args.rtl, work.resolve())
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name in RESULTS:
        figures.emit(name, total[name], "%d")
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
