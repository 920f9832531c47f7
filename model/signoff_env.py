# ----------------------------------------------------------------------------
# signoff_env.py    corner files and run folder given by signoff
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Drawn cells, as `make extract` leaves them, for runs outside signoff
EXTRACTED = {
    "mux":    ROOT / "build" / "extracted" / "mux_merged.spice",
    "driver": ROOT / "build" / "extracted" / "driver_merged.spice",
}

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
FILES  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def read(bench):
    """Header, cell netlist, run folder and supply of a command bench's run.

    A missing variable or file ends the bench with a message led by its
    name. A supply that is not a number raises ValueError.
    """
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: missing environment {', '.join(missing)}")
    for name in FILES:
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"{bench}: {name} names no file")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"{bench}: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} is no supply")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), vdd)


def local(bench, corner, cells, extracted=None):
    """The same four for a run outside signoff, in build/BENCH/CORNER.

    With no cells the netlist is a stub, for a top that holds them all.
    `extracted` maps a cell to the netlist that replaces its schematic.
    """
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    from corner import corner_header, spiceinit

    run_dir = ROOT / "build" / bench / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text, settings = corner_header(corner)
    header = run_dir / "header.spice"
    header.write_text(header_text)
    netlist = run_dir / "cells.spice"
    if cells:
        sources = [Path((extracted or {}).get(cell, ROOT / "circuits" / f"{cell}.sp"))
                   for cell in cells]
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            raise SystemExit(f"{bench}: no netlist {', '.join(missing)}")
        netlist.write_text("".join(path.read_text() for path in sources))
    else:
        netlist.write_text("* behavioural top holds every cell\n")
    (run_dir / ".spiceinit").write_text(spiceinit())
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    os.environ["SPICE_USERINIT_DIR"] = str(run_dir)
    return header, netlist, run_dir, float(settings["vdd"])
