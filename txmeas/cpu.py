# ----------------------------------------------------------------------------
# cpu.py    CPU seconds of a bench and its simulations
# ----------------------------------------------------------------------------

import re
import resource
from pathlib import Path

from . import figures
from .errors import MeasureError

NGSPICE_FILE = "ngspice_cpu.txt"
NGSPICE_KEYS = ("pid", "utime_ticks", "stime_ticks", "clk_tck")
LINE = re.compile(r"([a-z_]+) = ([0-9]+)")


# ---- command benches ---------------------------------------------------------

def process_seconds():
    """User and system seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def emit(name="cpu_s"):
    """Print the bench's CPU seconds so far as a figure."""
    figures.emit(name, process_seconds(), fmt="%.2f")


# ---- deck benches ------------------------------------------------------------
# benches/ngspice_cpu.sh writes the ngspice process's own ticks at the end of
# the deck's .control section.

def ngspice_seconds(path):
    """User and system seconds of one ngspice run, from its ngspice_cpu.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the run's CPU time is unknown")

    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path} line {number} is not 'name = count': {line!r}")
        key, value = match.groups()
        if key not in NGSPICE_KEYS or key in values:
            raise MeasureError(f"{path} line {number} repeats or is unknown: {key}")
        values[key] = int(value)
    missing = [key for key in NGSPICE_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if values["clk_tck"] <= 0 or values["pid"] <= 1:
        raise MeasureError(f"{path} holds clk_tck {values['clk_tck']} and pid {values['pid']}")
    return (values["utime_ticks"] + values["stime_ticks"]) / values["clk_tck"]


def emit_ngspice(folder, name="cpu_s"):
    """Print the CPU seconds of the ngspice run in folder as a figure."""
    figures.emit(name, ngspice_seconds(Path(folder) / NGSPICE_FILE), fmt="%.2f")
