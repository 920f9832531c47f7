#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossed.py    block, lane and duty benches at crossed corners
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from corner import header_text, spiceinit  # noqa: E402

RUNS      = ROOT / "build" / "crossed"
CONFIGS   = (ROOT / "signoff" / "tx.limits.toml", ROOT / "signoff" / "tx.toml")
MINUTES   = 30
JOBS      = 2
MOST_JOBS = 8


class CrossedError(Exception):
    pass


# ============================================================================
# Corners
# ============================================================================
# The locked corners move process, supply, temperature and passives
# together. Each crossing sets one of them against the rest. The design has
# no HBT, so hbt follows res, and the diodes follow the MOS process as in the
# locked headers.

CORNERS = {
    # name                  process  vdd   temp  res    cap
    "fast_hot_low_vdd":   ("ff",    1.14,  125, "bcs", "bcs"),
    "slow_cold_high_vdd": ("ss",    1.26,  -40, "wcs", "wcs"),
    "slow_cold_fast_rc":  ("ss",    1.14,  -40, "bcs", "bcs"),
    "slow_hot_fast_rc":   ("ss",    1.14,  125, "bcs", "bcs"),
    "fast_cold_slow_rc":  ("ff",    1.26,  -40, "wcs", "wcs"),
    "fast_hot_slow_rc":   ("ff",    1.14,  125, "wcs", "wcs"),
}


def corner(name, limits_path=CONFIGS[0]):
    """A crossed corner by name, or a locked corner read from the limits file."""
    if name in CORNERS:
        process, vdd, temp, res, cap = CORNERS[name]
        return {"name": name, "process": process, "vdd": vdd, "temp": temp,
                "res": res, "cap": cap, "hbt": res}
    locked = {c["name"]: c for c in tomllib.loads(Path(limits_path).read_text()).get("corner", [])}
    if name not in locked:
        raise CrossedError(f"no corner {name!r}, crossed or locked")
    return dict(locked[name])


def header(c):
    return header_text(c, f"{c['name']}: {c['process']} {c['vdd']} V {c['temp']} C "
                          f"res {c['res']} cap {c['cap']}")


# ============================================================================
# Figures and limits
# ============================================================================

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def parse_figures(text, source="output"):
    """Every non-blank line must be `name = number` with a finite number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CrossedError(f"{source} line {number} is not a figure: {line.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise CrossedError(f"{source}: {name} is not a number ({text_value!r})") from None
        if not math.isfinite(value):
            raise CrossedError(f"{source}: {name} is not finite")
        if name in found:
            raise CrossedError(f"{source}: {name} printed twice")
        found[name] = value
    return found


def log_values(text, names):
    """Named values from ngspice print and meas lines; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossedError(f"log value {match.group(1)} is garbled: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossedError(f"log lacks {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise CrossedError(f"log value {', '.join(bad)} is not finite")
    return found


def config_limits(paths=CONFIGS):
    """{figure: [(row, min, max)]} from the [[spec]] rows of the configurations."""
    limits = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return limits


def judge(value, least, most):
    if value is None:
        return "missing"
    if least is not None and value < least:
        return "missed"
    if most is not None and value > most:
        return "missed"
    return "met"


def limit_text(least, most):
    if least is not None and most is not None:
        return f"= {least:g}" if least == most else f"{least:g} to {most:g}"
    if least is not None:
        return f">= {least:g}"
    if most is not None:
        return f"<= {most:g}"
    return "-"


# ============================================================================
# Runs
# ============================================================================

ERROR_WORDS = ("error:", "fatal", "measurement not found", "failed", "timestep too small")


@dataclass
class Run:
    folder: Path
    deck: str
    files: dict = field(default_factory=dict)


def sources(deck_text):
    """Hashes of the cells and the deck, so a run can be matched to its netlists."""
    lines = [f"{hashlib.sha256(deck_text.encode()).hexdigest()[:16]}  deck"]
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()[:16]}  circuits/{path.name}")
    return "\n".join(lines) + "\n"


def spelled_out(deck_text, root=ROOT):
    """The deck with $ROOT replaced by the project root, as signoff writes it.

    ngspice reads $ROOT in a control line as one of its own variables, which
    is never set, so the path must be in the text.
    """
    return re.sub(r"\$ROOT\b", lambda _: str(root), deck_text)


def write_run(run, c):
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "sources.txt").write_text(sources(run.deck))
    lines = spelled_out(run.deck).splitlines()
    (run.folder / "run.sp").write_text(lines[0] + "\n" + header(c) + "\n".join(lines[1:]) + "\n")
    (run.folder / ".spiceinit").write_text(spiceinit())
    for name, text in run.files.items():
        (run.folder / name).write_text(text)


def simulate(run, c, minutes=MINUTES):
    """One ngspice process in its own folder; returns an error text or None."""
    write_run(run, c)
    with open(run.folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return f"ngspice ran over {minutes} minutes"
    if code:
        return f"ngspice exit {code}"
    return log_error(run.folder)


def log_error(folder):
    path = folder / "run.log"
    if not path.is_file():
        return "no ngspice log"
    text = path.read_text(errors="replace").lower()
    for word in ERROR_WORDS:
        if word in text:
            return f"ngspice log holds {word!r}"
    return None


# ---- command runs ------------------------------------------------------------
# A command bench is given what signoff gives it: the corner's header, the
# bench's cells as one netlist, its run folder and the corner's settings.
# Its stdout must hold figures only.

OUTPUT  = "output.txt"
STATUS  = "status.txt"
THREADS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


@dataclass
class CommandRun:
    folder: Path
    command: list
    netlists: list
    minutes: float


def corner_environment(c, folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": c["name"], "SIGNOFF_PROCESS": c["process"],
            "SIGNOFF_VDD": str(c["vdd"]), "SIGNOFF_TEMP": str(c["temp"]), "SIGNOFF_RES": c["res"],
            "SIGNOFF_CAP": c["cap"], "SIGNOFF_HBT": c["hbt"], "SIGNOFF_SEED": ""}


def command_environment(run, c, base=None):
    environment = dict(os.environ if base is None else base)
    environment.setdefault("PDK", "ihp-sg13g2")
    environment.update(corner_environment(c, run.folder))
    environment.update({"SIGNOFF_HEADER": str(run.folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(run.folder / "cells.spice"),
                        "SPICE_USERINIT_DIR": str(run.folder)})
    environment.update({name: "1" for name in THREADS})
    return environment


def write_command_run(run, c):
    missing = [str(path) for path in run.netlists if not Path(path).is_file()]
    if missing:
        raise CrossedError(f"no netlist {', '.join(missing)}")
    run.folder.mkdir(parents=True, exist_ok=True)
    for name in (OUTPUT, STATUS):
        (run.folder / name).unlink(missing_ok=True)
    (run.folder / "header.spice").write_text(header(c))
    (run.folder / "cells.spice").write_text("".join(Path(path).read_text() for path in run.netlists))
    (run.folder / ".spiceinit").write_text(spiceinit())
    lines = [f"{hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]}  {path}" for path in run.netlists]
    (run.folder / "sources.txt").write_text(shlex.join(run.command) + "\n" + "\n".join(lines) + "\n")


def execute(run, c):
    """One command in its own folder; returns an error text or None."""
    try:
        write_command_run(run, c)
    except (CrossedError, OSError) as problem:
        return str(problem)
    with open(run.folder / OUTPUT, "w") as output, open(run.folder / "command.log", "w") as log:
        try:
            process = subprocess.Popen(run.command, cwd=ROOT, env=command_environment(run, c),
                                       stdout=output, stderr=log, start_new_session=True)
        except OSError as problem:
            status = f"{run.command[0]} did not start ({problem})"
        else:
            try:
                code = process.wait(timeout=60 * run.minutes)
                status = f"exit {code}"
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                status = f"ran over {run.minutes:g} minutes"
    (run.folder / STATUS).write_text(status + "\n")
    return command_error(run.folder)


def command_error(folder):
    path = folder / STATUS
    if not path.is_file():
        return "no exit status"
    status = path.read_text().strip()
    if status == "exit 0":
        return None
    tail = ""
    log = folder / "command.log"
    if log.is_file():
        lines = log.read_text(errors="replace").strip().splitlines()
        tail = f": {lines[-1][-300:]}" if lines else ""
    return f"command {status}{tail}"


def start(run, c):
    return execute(run, c) if isinstance(run, CommandRun) else simulate(run, c)


def post_script(script, folder, c):
    environment = dict(os.environ, **corner_environment(c, folder))
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise CrossedError(f"{script} exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_figures(result.stdout, script)


# ============================================================================
# Benches
# ============================================================================

class DeckBench:
    """A sign-off deck and its post script, on the schematic cells."""

    def __init__(self, name, deck, post):
        self.name, self.deck, self.post = name, deck, post
        self.own_limits = {}

    def present(self):
        return (ROOT / self.deck).is_file() and (ROOT / self.post).is_file()

    def runs(self, folder):
        return [Run(folder, (ROOT / self.deck).read_text())]

    def measure(self, folders, c):
        return post_script(self.post, folders[0], c)


# ---- clock buffer ----------------------------------------------------------
# Settings either side of each major carry and the ends, at both input duties.
# A carry whose half cell outgrows its LSB reverses the step there.

CLKBUF_DECK     = "benches/blocks/clkbuf_tb.sp"
CLKBUF_SETTINGS = (0, 1, 15, 16, 31, 32, 33, 47, 48, 62, 63)
CLKBUF_INNER    = (15, 31, 32, 47)
CLKBUF_MID      = 32
CLKBUF_TOP      = 63
DUTIES          = ("0.45", "0.55")
PERIOD_PS       = 800.0


def clkbuf_deck(text, settings=CLKBUF_SETTINGS):
    """The clkbuf bench with its setting sweep cut to a few settings."""
    pattern = re.compile(r"^(\s*foreach (?:setting|code)) .*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise CrossedError(f"{CLKBUF_DECK}: no single setting sweep to shorten")
    return pattern.sub(lambda m: m.group(1) + " " + " ".join(str(s) for s in settings), text)


def clkbuf_figures(diffs, period_ps=PERIOD_PS):
    """Range and steps from {duty: {setting: ckp even/odd difference, ps}}."""
    for duty in DUTIES:
        if duty not in diffs:
            raise CrossedError(f"no clkbuf runs at {duty} duty")
        missing = [s for s in CLKBUF_SETTINGS if s not in diffs[duty]]
        if missing:
            raise CrossedError(f"clkbuf at {duty} duty lacks settings {missing}")
    reach, half_steps, inner, ends = [], [], [], []
    for duty in DUTIES:
        d = diffs[duty]
        reach.append(min(d[CLKBUF_MID] - d[0], d[CLKBUF_TOP] - d[CLKBUF_MID]))
        for s in CLKBUF_SETTINGS:
            if s + 1 in d:
                half_steps.append(d[s + 1] - d[s])
                (inner if s in CLKBUF_INNER else ends).append(d[s + 1] - d[s])
    return {
        "range_pct": min(reach) / (2 * period_ps) * 100,
        "top_margin_45_ps": diffs["0.45"][CLKBUF_TOP],
        "bottom_margin_55_ps": -diffs["0.55"][0],
        "mid_diff_45_ps": diffs["0.45"][CLKBUF_MID],
        "mid_diff_55_ps": diffs["0.55"][CLKBUF_MID],
        "half_step_min_ps": min(half_steps),
        "half_step_max_ps": max(inner),
        "end_step_max_ps": max(ends),
    }


class ClkbufBench:
    name = "clkbuf"

    # The reach of 6 % of duty covers the 45/55 input with the buffer's own
    # error. The loop can end one half step off, so a half step may use the
    # 5.3 ps rounding line of the 20 ps duty budget and its 2.5 ps margin.
    own_limits = {
        "range_pct":           (6.0, None),
        "top_margin_45_ps":    (0.0, None),
        "bottom_margin_55_ps": (0.0, None),
        "half_step_min_ps":    (0.0, None),
        "half_step_max_ps":    (None, 7.8),
    }

    def present(self):
        return (ROOT / CLKBUF_DECK).is_file()

    def runs(self, folder):
        return [Run(folder, clkbuf_deck((ROOT / CLKBUF_DECK).read_text()))]

    def measure(self, folders, c):
        import clkbuf_check
        folder = folders[0]
        diffs, swings = {}, []
        for duty in DUTIES:
            diffs[duty] = {}
            for setting in CLKBUF_SETTINGS:
                try:
                    wave = clkbuf_check.read_wave(folder / f"wave_{duty}_{setting}.txt")
                    fig = clkbuf_check.figures(wave, c["vdd"])
                except clkbuf_check.WaveError as error:
                    raise CrossedError(f"clkbuf: {error}") from None
                diffs[duty][setting] = fig["ckp_diff_ps"]
                swings.append(min(fig["ckp_swing_v"], fig["ckn_swing_v"]))
        (folder / "diffs.json").write_text(json.dumps(diffs, indent=1))
        figures = clkbuf_figures(diffs)
        figures["swing_min_v"] = min(swings)
        return figures


# ---- serialiser reset ------------------------------------------------------
# The release phases of tools/serialiser_reset_run, 100 ps apart over one ckp
# period, at the 10 ps step only.

RELEASES = (1.87, 1.97, 2.07, 2.17, 2.27, 2.37, 2.47, 2.57)


class ResetBench:
    name = "serialiser_reset"
    deck = "benches/blocks/serialiser_reset_tb.sp"

    def __init__(self):
        import serialiser_check
        least = serialiser_check.LEAST_PHASE * 1e12
        self.own_limits = {
            "first_edge_spread": (None, serialiser_check.START_SPREAD),
            "least_high_ps":     (least, None),
            "least_low_ps":      (least, None),
            "glitches":          (None, 0),
        }

    def present(self):
        return (ROOT / self.deck).is_file()

    def runs(self, folder):
        text = (ROOT / self.deck).read_text()
        runs = []
        for release in RELEASES:
            case = (f"Vrst srst 0 PWL(0 {{vdd}} {release - 0.02:.3f}n {{vdd}} {release + 0.02:.3f}n 0)\n"
                    ".csparam max_step=10e-12\n")
            runs.append(Run(folder / f"release_{release:.2f}", text, {"serialiser_reset_case.inc": case}))
        return runs

    def measure(self, folders, c):
        import serialiser_check
        try:
            cases = [serialiser_check.analyse_reset(serialiser_check.load(
                folder / "serialiser_reset_tb.dat", serialiser_check.RESET_COLUMNS)) for folder in folders]
        except serialiser_check.CheckError as error:
            raise CrossedError(f"serialiser reset: {error}") from None
        edges = [case["first_edge"] for case in cases]
        late = [f"{release:.2f}" for release, edge in zip(RELEASES, edges) if edge != min(edges)]
        (folders[0].parent / "late_releases.txt").write_text(" ".join(late) + "\n")
        return {
            "first_edge_min": min(edges),
            "first_edge_spread": max(edges) - min(edges),
            "least_high_ps": min(case["least_high_ps"] for case in cases),
            "least_low_ps": min(case["least_low_ps"] for case in cases),
            "glitches": sum(case["glitches"] for case in cases),
        }


# ---- bias loop -------------------------------------------------------------

# The operating point leaves latch 2 holding with no history, so main_p -
# main_n may sit at its balanced point. The swing is read at latch 1, which
# senses the static data.
MIRRORS     = tuple(f"@n.{load}.nsg13_lv_nmos[ids]" for load in ("xlc", "xlpm", "xlpp", "xldm", "xldp"))
BIAS_VALUES = ("v(vsrc)", "v(xbias.vrep)", "v(xdut.xmain.l1p)-v(xdut.xmain.l1n)", "lift", "ring",
               "settle") + MIRRORS


def bias_figures(values):
    return {
        "vsrc_v": values["v(vsrc)"],
        "replica_offset_mv": (values["v(vsrc)"] - values["v(xbias.vrep)"]) * 1e3,
        "sense_swing_v": values["v(xdut.xmain.l1p)-v(xdut.xmain.l1n)"],
        "mirror_ua": min(values[name] for name in MIRRORS) * 1e6,
        "lift_mv": values["lift"] * 1e3,
        "undershoot": values["ring"],
        "settle_mv": values["settle"] * 1e3,
    }


class BiasBench:
    name = "bias_step"
    deck = "benches/blocks/bias_step.sp"

    def __init__(self, limits):
        # The static latch swing is held to the window of the MUX rows
        window = limits.get("mux.held_min_v", []) + limits.get("mux.swing_max_v", [])
        least = max((row[1] for row in window if row[1] is not None), default=None)
        most = min((row[2] for row in window if row[2] is not None), default=None)
        self.own_limits = {"sense_swing_v": (least, most), "undershoot": (None, 0.1)}

    def present(self):
        return (ROOT / self.deck).is_file()

    def runs(self, folder):
        return [Run(folder, (ROOT / self.deck).read_text())]

    def measure(self, folders, c):
        return bias_figures(log_values((folders[0] / "run.log").read_text(errors="replace"), BIAS_VALUES))


# ---- lane and duty ---------------------------------------------------------
# The command benches of the configuration, with its cells, extracted where
# the cell has an extracted netlist, as signoff simulates them. The lane runs
# its own model steps at the crossing, so its codes, the swing code among
# them, are that crossing's own. Only the figures below are judged, because
# the energy rows hold at typical alone.

LANE_JUDGED = ("errors", "bits", "eye_height_mv", "eye_width_ui", "model_error_pct")
LANE_SHOWN  = ("energy_pj_per_bit", "swing_code")
DUTY_JUDGED = ("trimmed_45_ps", "trimmed_55_ps")


def configured_bench(name, config=CONFIGS[1], root=ROOT):
    """Command, cell netlists and minutes of a command bench of the configuration."""
    text = tomllib.loads(Path(config).read_text())
    found = [entry for entry in text.get("bench", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CrossedError(f"{config} holds {len(found)} benches named {name}")
    entry = found[0]
    if not entry.get("command"):
        raise CrossedError(f"bench {name} has no command")
    cells = {cell["name"]: cell for cell in text.get("cell", [])}
    netlists = []
    for cell in entry.get("cell", []):
        if cell not in cells:
            raise CrossedError(f"bench {name} lists cell {cell}, which the configuration lacks")
        netlist = cells[cell].get("extracted") or cells[cell].get("schematic")
        if not netlist:
            raise CrossedError(f"cell {cell} has no netlist")
        netlists.append(Path(root) / netlist)
    if not netlists:
        raise CrossedError(f"bench {name} lists no cells")
    return shlex.split(entry["command"]), netlists, float(entry.get("minutes", MINUTES))


class CommandBench:
    """A command bench of the configuration, given the crossing's header and cells."""

    def __init__(self, name, judged, shown=(), config=CONFIGS[1]):
        self.name, self.judged, self.shown, self.config = name, judged, shown, config
        self.own_limits = {}

    def present(self):
        try:
            command, netlists, _ = configured_bench(self.name, self.config)
        except (CrossedError, OSError, tomllib.TOMLDecodeError):
            return False
        script = next((part for part in command if part.endswith(".py")), None)
        return all(path.is_file() for path in netlists) and (script is None or (ROOT / script).is_file())

    def runs(self, folder):
        command, netlists, minutes = configured_bench(self.name, self.config)
        return [CommandRun(folder, command, netlists, minutes)]

    def run_error(self, folder):
        return command_error(folder)

    def measure(self, folders, c):
        path = folders[0] / OUTPUT
        if not path.is_file():
            raise CrossedError(f"{self.name} printed nothing")
        figures = parse_figures(path.read_text(errors="replace"), f"{self.name} output")
        missing = [name for name in self.judged + self.shown if name not in figures]
        if missing:
            raise CrossedError(f"{self.name} printed no {', '.join(missing)}")
        return figures


def benches(limits):
    return {
        "lane":             CommandBench("lane", LANE_JUDGED, LANE_SHOWN),
        "duty":             CommandBench("duty", DUTY_JUDGED),
        "mux":              DeckBench("mux", "benches/mux.sp", "benches/mux_post.py"),
        "driver":           DeckBench("driver", "benches/driver.sp", "benches/driver_post.py"),
        "return_loss":      DeckBench("return_loss", "benches/return_loss.sp", "benches/return_loss_post.py"),
        "clkbuf":           ClkbufBench(),
        "serialiser_reset": ResetBench(),
        "bias_step":        BiasBench(limits),
        "detector":         DeckBench("detector", "benches/detector.sp", "benches/detector_post.py"),
    }


# ============================================================================
# Table
# ============================================================================

def rows_for(bench, figures, limits):
    """(figure, least, most) rows of one bench: its limited figures first."""
    rows = []
    judged = getattr(bench, "judged", None)
    for figure, entries in limits.items():
        prefix, _, name = figure.partition(".")
        if prefix == bench.name and (judged is None or name in judged):
            for _, least, most in entries:
                if (name, least, most) not in rows:
                    rows.append((name, least, most))
    for name, (least, most) in bench.own_limits.items():
        rows.append((name, least, most))
    limited = {row[0] for row in rows}
    rows += [(name, None, None) for name in figures if name not in limited]
    return rows


def verdicts(results, names, limits, bench_map):
    """{corner: [problems]} over the benches run, with their figures judged."""
    problems = {c: [] for c in names}
    for c in names:
        for bench_name, bench in bench_map.items():
            result = results.get((c, bench_name))
            if result is None:
                problems[c].append(f"{bench_name} not run")
                continue
            problems[c] += judged(bench, result, limits)
    return problems


def judged(bench, result, limits):
    bench_name = bench.name
    problems = []
    if result.get("error"):
        return [f"{bench_name} did not complete ({result['error']})"]
    for name, least, most in rows_for(bench, result["figures"], limits):
        if least is None and most is None:
            continue
        value = result["figures"].get(name)
        outcome = judge(value, least, most)
        if outcome == "missing":
            problems.append(f"{bench_name}.{name} not printed")
        elif outcome == "missed":
            problems.append(f"{bench_name}.{name} = {value:.4g} against {limit_text(least, most)}")
    return problems


def energy_lines(results, names):
    """The lane's energy per bit and swing code at each crossing, shown and not judged."""
    lines = []
    for name in names:
        result = results.get((name, "lane"))
        if result is None:
            continue
        found = result.get("figures", {})
        value, swing = found.get("energy_pj_per_bit"), found.get("swing_code")
        shown = "not measured" if value is None else f"{value:.3f} pJ/bit"
        if value is not None and swing is not None:
            shown += f" at swing code {swing:.0f}"
        lines.append(f"Lane energy at {name}: {shown}")
    return "\n" + "\n".join(lines) + "\n" if lines else ""


def table(results, names, limits, bench_map):
    lines = ["| Figure | Limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for bench_name, bench in bench_map.items():
        done = [results.get((c, bench_name)) for c in names]
        if not any(done):
            continue
        figures = {}
        for result in done:
            if result and not result.get("error"):
                figures.update(result["figures"])
        for name, least, most in rows_for(bench, figures, limits):
            cells = []
            for result in done:
                if result is None:
                    cells.append("not run")
                elif result.get("error"):
                    cells.append("error")
                elif name not in result["figures"]:
                    cells.append("missing" if least is not None or most is not None else "")
                else:
                    value = result["figures"][name]
                    mark = " (miss)" if judge(value, least, most) == "missed" else ""
                    cells.append(f"{value:.4g}{mark}")
            lines.append(f"| {bench_name}.{name} | {limit_text(least, most)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ============================================================================
# Main
# ============================================================================

def result_path(c, bench_name):
    return RUNS / c / bench_name / "result.json"


def finish(name, c, bench, folders, errors):
    try:
        if errors:
            raise CrossedError("; ".join(sorted(set(errors))))
        result = {"figures": bench.measure(folders, c)}
    except (CrossedError, OSError, subprocess.SubprocessError) as problem:
        result = {"error": str(problem)}
    result_path(name, bench.name).write_text(json.dumps(result, indent=1))
    print(f"crossed: {name} {bench.name}: {result.get('error') or 'done'}", file=sys.stderr, flush=True)
    return result


def run_all(names, chosen, jobs):
    """Every run of every chosen bench at every corner, at most `jobs` at once."""
    pending, results = {}, {}
    work = []
    for name in names:
        c = corner(name)
        for bench in chosen:
            if not bench.present():
                results[(name, bench.name)] = {"error": "bench files absent"}
                continue
            folder = RUNS / name / bench.name
            try:
                runs = bench.runs(folder)
            except CrossedError as problem:
                results[(name, bench.name)] = {"error": str(problem)}
                continue
            pending[(name, bench.name)] = [len(runs), [], [run.folder for run in runs]]
            work += [(name, c, bench, run) for run in runs]

    # The command benches take longest, so they start first
    work.sort(key=lambda item: not isinstance(item[3], CommandRun))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(start, run, c): (name, c, bench) for name, c, bench, run in work}
        for future in as_completed(futures):
            name, c, bench = futures[future]
            entry = pending[(name, bench.name)]
            entry[0] -= 1
            error = future.result()
            if error:
                entry[1].append(error)
            if not entry[0]:
                results[(name, bench.name)] = finish(name, c, bench, entry[2], entry[1])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block, lane and duty benches at the crossed corners.")
    parser.add_argument("--corner", action="append", help="crossed or locked corner (default: every crossed one)")
    parser.add_argument("--bench", action="append", help="bench name (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, MOST_JOBS + 1),
                        metavar=f"1..{MOST_JOBS}", help="runs at once, one thread each")
    args = parser.parse_args(argv)

    limits = config_limits()
    bench_map = benches(limits)
    names = args.corner or list(CORNERS)
    for name in names:
        corner(name)
    unknown = [b for b in args.bench or [] if b not in bench_map]
    if unknown:
        raise SystemExit(f"crossed: no bench {', '.join(unknown)}")
    chosen = [bench_map[b] for b in args.bench or bench_map]
    shown = {bench.name: bench for bench in chosen}

    RUNS.mkdir(parents=True, exist_ok=True)
    results = run_all(names, chosen, args.jobs)

    text = table(results, names, limits, shown)
    problems = verdicts(results, names, limits, shown)
    text += energy_lines(results, names)
    text += "\n"
    for name in names:
        text += f"- {name}: " + ("; ".join(problems[name]) or "all rows met") + "\n"
    (RUNS / "table.md").write_text(text)
    print(text, end="")
    return 1 if any(problems.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
