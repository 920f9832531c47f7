#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty.py    trimmed even/odd UI difference at the driver output
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import signoff_env  # noqa: E402
from txmeas import cpu, evenodd, figures, wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

# ---- bench settings ---------------------------------------------------------
RATE = 2.5e9
UI = 1.0 / RATE
PERIOD = 2 * UI
CLOCK_SWING = 0.8          # V, open-circuit per side, through 50 ohm
CLOCK_EDGE_2080 = 60e-12   # s
CLOCK_DELAY = 0.5e-9       # s
RESET_RELEASE = 1.22e-9    # s, midway between the first two ckp rising edges
SOURCE_OHMS = 200          # word and control pins
CONTROL_EDGE = 100e-12     # s, 0-100 % ramp of a DCC bit
WORD = 0x55                # 1010, bit 0 first
POST_CODE = 10
SWING_CODE = 11            # the logic's reset code, nearest the second release's 100 uA
MID = 32
FIRST_WINDOW = 10.4e-9     # s, at least a period after the word reaches the output
MEASURE = 4e-9             # s, one window, five periods
SETTLE = 1.6e-9            # s, after each change, before measuring
SEGMENT = SETTLE + MEASURE
TIME_STEP = 10e-12         # s, largest step, for crossings to about 0.2 ps
LEAST_CYCLES = 4
DUTIES = (0.45, 0.55)

# At slow_cold a step of the input duty or of the code still moved the output
# edge 1.2 ns later by up to 0.23 ps, and 1.6 ns later by under 0.02 ps.
# SEGMENT is then seven periods, so every change meets the clock at the same
# phase, where a duty change reaches a falling edge at once.

# The swing code scales the driver's tails alone. The even/odd difference
# comes from the clock path, which the code does not bias, so the bench
# keeps the logic's reset code and trains no swing.

# With this word the output is high while ckp is high, so the high UIs are
# the even ones. check_parity fails the run if that ever stops holding.
EVEN_HIGH = True

# ngspice skips a bad element line with a warning ending in "ignored" and
# still exits 0, so that warning fails the run as an error does.
LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "could not find", "unknown subckt", "no such", "not a valid", "ignored")
DOMAINS = ("bias", "clk", "ser", "mux", "pre", "drv")
CELLS = ("bias", "clkbuf", "dutydet", "serialiser", "mux", "predriver", "driver", "pad")


class BenchError(Exception):
    pass


# ============================================================================
# Environment
# ============================================================================

def parse_args(argv):
    parser = argparse.ArgumentParser(description="duty bench")
    parser.add_argument("--settings", metavar="S45,S55",
                        help="DCC settings for 45 and 55 %% input in place of the model's")
    parser.add_argument("--local", metavar="CORNER",
                        help="run outside signoff at this locked corner, in build/duty/CORNER")
    parser.add_argument("--keep", action="store_true", help="keep the waveform files")
    return parser.parse_args(argv)


# ============================================================================
# Settings from the model
# ============================================================================

def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if len(line) == 2:
            try:
                values[line[0]] = float(line[1])
            except ValueError:
                raise BenchError(f"{path}: {line[0]} is not a number") from None
    return values


def detector_ripple_ps(found, run_dir):
    """Filter ripple at the sampling phase, in ps of even/odd difference."""
    keys = ("det_ripple_mv", "det_gain_mv_per_ps")
    params = {}
    for source in (found, found.get("detector") or {}):
        if all(k in source for k in keys):
            params = source
            break
    if not params and found.get("params_path"):
        params = read_params(found["params_path"])
    if not params and (run_dir / "model_params.txt").is_file():
        params = read_params(run_dir / "model_params.txt")
    if not all(k in params for k in keys):
        raise BenchError(f"the model's run in {run_dir} gave no detector ripple and gain")
    if not params["det_gain_mv_per_ps"] > 0:
        raise BenchError(f"detector gain {params['det_gain_mv_per_ps']} mV/ps is not positive")
    return abs(params["det_ripple_mv"]) / params["det_gain_mv_per_ps"]


def detector_of(params_path):
    """The detector values of a model parameter file."""
    from model import params
    values = read_params(params_path)
    missing = [key for key in params.DETECTOR_KEYS if key not in values]
    if missing:
        raise BenchError(f"{params_path} gives no {', '.join(missing)}")
    return {key: values[key] for key in params.DETECTOR_KEYS}


def model_settings(header, netlist, run_dir, vdd, usage):
    """The logic's DCC setting on the model at each input duty, and the detector ripple in ps.

    The 45 % run characterises the detector, and the 55 % run trains on the
    values that the 45 % run wrote.
    """
    try:
        from model import steps
    except ImportError as error:
        raise BenchError(f"the model cannot be imported ({error})") from None

    settings, detector, ripple = {}, None, None
    for duty in DUTIES:
        tag = f"{round(duty * 100)}"
        folder = run_dir / f"model_{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        log = steps.CpuLog()
        try:
            found = steps.train_dcc(header, netlist, folder, vdd, duty, detector=detector, cpu=log)
        except Exception as error:
            raise BenchError(f"the model's training at {tag} % input failed: {error}") from None
        for step, seconds in log.steps.items():
            usage.add(f"model_{tag}_{step}", seconds)
        for flag in ("dcc_fail", "timeout"):
            if found.get(flag):
                raise BenchError(f"the logic set {flag} on the model at {tag} % input")
        try:
            setting = int(found["setting"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"the model gave no setting at {tag} % input") from None
        if not 1 <= setting <= 62:
            raise BenchError(f"the model's setting at {tag} % input is {setting}, at an end")
        settings[duty] = setting
        if detector is None:
            if not found.get("params_path"):
                raise BenchError(f"the model's training at {tag} % input wrote no parameters")
            detector = detector_of(found["params_path"])
            ripple = detector_ripple_ps(detector, folder)
    return settings, ripple


# ============================================================================
# Deck
# ============================================================================

def segments(setting):
    """DCC settings of one input duty in run order, each with its own window."""
    return [setting, setting - 1, setting + 1, MID]


def run_plan(settings):
    """(input duty, DCC setting) of every segment of the one run.

    Mid-scale at 50 % comes first, so the operating point is solved at
    mid-scale, and each input duty then keeps its segments together.
    """
    plan = [(0.50, MID)]
    for duty in DUTIES:
        plan += [(duty, setting) for setting in segments(settings[duty])]
    return plan


def windows(count):
    """(change, measuring start, end) of each segment."""
    spans = [(0.0, FIRST_WINDOW, FIRST_WINDOW + MEASURE)]
    for _ in range(count - 1):
        change = spans[-1][2]
        spans.append((change, change + SETTLE, change + SEGMENT))
    return spans


def bit_source(name, net, bits, spans, vdd):
    """PWL source for one control bit that follows the segments' settings."""
    points = [(0.0, bits[0] * vdd)]
    for bit, previous, (change, _, _) in zip(bits[1:], bits, spans[1:]):
        if bit != previous:
            points += [(change, previous * vdd), (change + CONTROL_EDGE, bit * vdd)]
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return [f"V{name} {net}_src 0 PWL({text})", f"R{name} {net}_src {net} {SOURCE_OHMS}"]


def clock_edges(duties, spans):
    """(rise start, fall start, duty) of every input clock period.

    Each ramp takes one edge, so the high time at mid-swing is the duty
    times the period, as from a PULSE source. A period takes the duty in
    force at its middle. The first falling edge at a new duty must come
    within half a period after the change and not before it, so the window
    ahead keeps its own input and the next one gets the same settling time
    as after a code change.
    """
    edge = CLOCK_EDGE_2080 / 0.6
    changes = [change for change, _, _ in spans[1:]]
    t_stop = spans[-1][2]
    periods, rise = [], CLOCK_DELAY
    while rise < t_stop:
        index = sum(change <= rise + PERIOD / 2 for change in changes)
        periods.append((rise, rise + duties[index] * PERIOD, duties[index]))
        rise += PERIOD
    for index, change in enumerate(changes, 1):
        if duties[index] == duties[index - 1]:
            continue
        fall = next(f for r, f, d in periods if r + PERIOD / 2 >= change)
        if not change <= fall <= change + PERIOD / 2:
            raise BenchError(f"the input duty changes {(fall - change) * 1e12:.0f} ps after "
                             f"the segment at {change * 1e9:.2f} ns starts")
    return periods, edge


def clock_source(name, node, periods, edge, low, high):
    """PWL clock from its periods, rising from low to high at each rise, one period a line."""
    lines = [f"V{name} {node} 0 PWL(0 {low:.9g}"]
    for rise, fall, _ in periods:
        points = [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
        lines.append("+ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points))
    lines[-1] += ")"
    return lines


def deck_text(plan, header, netlist, vdd):
    duties = [duty for duty, _ in plan]
    settings = [setting for _, setting in plan]
    if settings[0] != MID:
        raise BenchError(f"the run starts at setting {settings[0]}, not at mid-scale")
    low = vdd - CLOCK_SWING
    spans = windows(len(plan))
    t_stop = spans[-1][2]

    periods, edge = clock_edges(duties, spans)

    lines = [
        "hostside-cml-tx duty bench, 50, 45 and 55 % input duty in one run, 1010 word",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'tx_lane.sp'}",
        "",
        "* ---- supplies ----",
        *[f"V{domain:<5} vdd_{domain} 0 {vdd}" for domain in DOMAINS],
        f"Vrx    vddrx 0 {vdd}",
        "",
        "* ---- host clock, CML with 50 ohm loads to vdd and a 16 mA tail ----",
        *clock_source("ckp ", "ckp_src", periods, edge, low, vdd),
        *clock_source("ckn ", "ckn_src", periods, edge, vdd, low),
        "Rckp  ckp_src ckin_p 50",
        "Rckn  ckn_src ckin_n 50",
        "",
        "* ---- reference current ----",
        "Iref  vdd_bias iref 100u",
        "",
        "* ---- reset, enables and detector controls ----",
        f"Vrst  rst_src 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 100e-12} 0)",
        f"Rrst  rst_src rst {SOURCE_OHMS}",
        f"Ven   en_src 0 {vdd}",
        f"Renc  en_src en_clk {SOURCE_OHMS}",
        f"Rend  en_src en_drv {SOURCE_OHMS}",
        "Vlow  low_src 0 0",
        f"Rdck  low_src det_clk {SOURCE_OHMS}",
        f"Rdsw  low_src det_swap {SOURCE_OHMS}",
        "Cdet  det_out 0 5f",
        "",
        "* ---- word and tap codes ----",
        f"Vhigh high_src 0 {vdd}",
    ]
    for k in range(8):
        source = "high_src" if (WORD >> k) & 1 else "low_src"
        lines.append(f"Rw{k}   {source} w{k} {SOURCE_OHMS}")
    for k in range(4):
        source = "high_src" if (POST_CODE >> k) & 1 else "low_src"
        lines.append(f"Rpost{k} {source} post{k} {SOURCE_OHMS}")
    for k in range(4):
        source = "high_src" if (SWING_CODE >> k) & 1 else "low_src"
        lines.append(f"Rswing{k} {source} swing{k} {SOURCE_OHMS}")

    # pre-cursor tap off
    lines.append(f"Renp  low_src en_pre {SOURCE_OHMS}")
    for k in range(3):
        lines.append(f"Rpre{k}  low_src pre{k} {SOURCE_OHMS}")

    # The run starts at mid-scale. The operating point failed at slow_cold
    # with some settings, and the one at mid-scale converges at every corner.
    lines += ["", "* ---- DCC setting, dcc = s[5:1], dcc_half = s[0] ----"]
    lines += bit_source("dcch", "dcc_half", [s & 1 for s in settings], spans, vdd)
    for k in range(5):
        lines += bit_source(f"dcc{k}", f"dcc{k}", [(s >> (k + 1)) & 1 for s in settings], spans, vdd)

    words = " ".join(f"w{k}" for k in range(8))
    lines += [
        "",
        "* ---- lane and bench receiver ----",
        f"Xlane ckin_p ckin_n iref rst {words} ck312",
        "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half en_clk en_drv en_pre post0 post1 post2 post3",
        "+ pre0 pre1 pre2 swing0 swing1 swing2 swing3 det_clk det_swap det_out outp outn",
        "+ " + " ".join(f"vdd_{d}" for d in DOMAINS) + " 0 tx_lane",
        "Cck312 ck312 0 20f",
        "Rrxp outp vddrx 50",
        "Rrxn outn vddrx 50",
        "",
        "* Sparse 1.3 reorders the matrix again and again at slow_cold, where its",
        "* factor time grew tenfold. KLU gives the same points to 0.1 mV.",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP} {t_stop:.6g} 0 {TIME_STEP}",
        "rusage all",
        "wrdata duty_wave.txt v(outp) v(outn) v(xlane.ckp) v(xlane.ckn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def check_log(folder):
    text = (folder / "duty.log").read_text(errors="replace").lower()
    for marker in LOG_FAILURES:
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}', see {folder / 'duty.log'}")


class CpuParts:
    """CPU seconds of the bench by part, written beside the run."""

    def __init__(self):
        self.parts = {}

    def add(self, name, seconds):
        self.parts[name] = self.parts.get(name, 0.0) + seconds

    def write(self, path, total):
        lines = [f"{name:<24} {seconds:8.1f}" for name, seconds in self.parts.items()]
        lines.append(f"{'rest':<24} {total - sum(self.parts.values()):8.1f}")
        lines.append(f"{'total':<24} {total:8.1f}")
        Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(folder):
    """Run duty.sp in folder and wait for it, so that its CPU counts as the bench's."""
    with open(folder / "duty.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "duty.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        try:
            while process.poll() is None:
                time.sleep(1)
        except BaseException:
            process.kill()
            process.wait()
            raise
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} in {folder}")
    check_log(folder)


def measure(path, plan, vdd):
    """Output and tap figures of every segment, in ps, from the run's waveform."""
    data = wave.read_wrdata(path, ["outp", "outn", "ckp", "ckn"])
    t, out = data["t"], data["outp"] - data["outn"]

    # The first cycle after the idle line carries the post tap's memory of it.
    begun = evenodd.pattern_start(t, out, UI, FIRST_WINDOW)
    if FIRST_WINDOW - begun < PERIOD:
        raise BenchError(f"the word reached the output at {begun * 1e9:.2f} ns, less than a "
                         f"period ahead of the first window at {FIRST_WINDOW * 1e9:.2f} ns")

    found = []
    for (duty, setting), (_, start, end) in zip(plan, windows(len(plan))):
        driver, cycles = evenodd.pattern_even_odd(t, out, UI, start, end, EVEN_HIGH, LEAST_CYCLES)
        clocks = evenodd.tap_even_odd(t, data["ckp"], data["ckn"], vdd, start, end, LEAST_CYCLES)
        found.append({"duty": duty, "setting": setting, "out": driver * 1e12,
                      "tap": clocks["tap"] * 1e12, "common": clocks["common"] * 1e12,
                      "cycles": cycles})
    return found


def by_duty(found):
    """Segments of each input duty, in run order."""
    groups = {}
    for segment in found:
        groups.setdefault(segment["duty"], []).append(segment)
    return groups


def check_parity(found, tag):
    """The output must follow the tap between the two neighbours."""
    minus, plus = found[1], found[2]
    d_out, d_tap = plus["out"] - minus["out"], plus["tap"] - minus["tap"]
    if d_tap <= 0 or d_out <= 0:
        raise BenchError(f"at {tag} % the output moved {d_out:.1f} ps and the tap {d_tap:.1f} ps "
                         "from s-1 to s+1, so the parity or the DCC sign is wrong")


# ============================================================================
# Main
# ============================================================================

def given_settings(text):
    try:
        given = [int(x) for x in text.split(",")]
    except ValueError:
        raise BenchError(f"--settings {text!r} is not two integers") from None
    if len(given) != 2 or not all(1 <= s <= 62 for s in given):
        raise BenchError("--settings needs two settings in 1..62")
    return dict(zip(DUTIES, given))


def main(argv):
    args = parse_args(argv)
    if args.local:
        header, netlist, run_dir, vdd = signoff_env.local("duty", args.local, CELLS)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("duty")
    run_dir.mkdir(parents=True, exist_ok=True)
    usage = CpuParts()
    begin = cpu.process_seconds()

    # settings from the model
    ripple = None
    if args.settings:
        settings = given_settings(args.settings)
    else:
        settings, ripple = model_settings(header, netlist, run_dir, vdd, usage)

    # one transistor run for every segment
    plan = run_plan(settings)
    folder = run_dir / "run"
    folder.mkdir(exist_ok=True)
    (folder / "duty.sp").write_text(deck_text(plan, header, netlist, vdd))
    if args.local:
        (folder / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
    mark = cpu.process_seconds()
    run_ngspice(folder)
    usage.add("transistors", cpu.process_seconds() - mark)
    results = by_duty(measure(folder / "duty_wave.txt", plan, vdd))

    # figures
    for duty in DUTIES:
        tag = f"{round(duty * 100)}"
        trimmed, minus, plus, untrimmed = results[duty]
        check_parity(results[duty], tag)
        figures.emit(f"trimmed_{tag}_ps", abs(trimmed["out"]))
        figures.emit(f"trimmed_{tag}_signed_ps", trimmed["out"])
        figures.emit(f"trimmed_{tag}_minus_ps", minus["out"])
        figures.emit(f"trimmed_{tag}_plus_ps", plus["out"])
        figures.emit(f"untrimmed_{tag}_ps", untrimmed["out"])
        figures.emit(f"setting_{tag}", settings[duty])
        figures.emit(f"tap_{tag}_ps", trimmed["tap"])
        figures.emit(f"common_{tag}_ps", trimmed["common"])
        figures.emit(f"after_tap_{tag}_ps", trimmed["out"] - trimmed["tap"])
    (middle,) = results[0.50]
    figures.emit("out_50_ps", middle["out"])
    figures.emit("tap_50_ps", middle["tap"])
    figures.emit("common_50_ps", middle["common"])
    figures.emit("after_tap_ps", abs(middle["out"] - middle["tap"]))
    figures.emit("after_tap_signed_ps", middle["out"] - middle["tap"])
    if ripple is not None:
        figures.emit("ripple_ps", ripple)

    if not args.keep:
        (folder / "duty_wave.txt").unlink(missing_ok=True)
    usage.write(run_dir / "cpu.txt", cpu.process_seconds() - begin)
    cpu.emit()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"duty: {error}")
