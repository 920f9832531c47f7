# ----------------------------------------------------------------------------
# dutydet_char.py    duty detector parameters for the model
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

PERIOD = 800e-12
EDGE = 40e-12
SOURCE_OHMS = 30
STROBE_PERIOD = 16 * PERIOD
GAIN_DUTIES = (0.50, 0.45)
STEP_AT = 2e-9
STEP_STOP = 700e-9
CLOCK_STOP = 60e-9
CLOCK_STEP = 20e-12
FIT_FROM = 8e-9
CM_PROBE_MV = 5.0
OFFSET_SPAN_MV = 30.0
BISECTIONS = 10
CM_BISECTIONS = 7
# Near the trip at slow_cold the second strobe's decision still flips
# det_out after 15 ns, so a trial runs its full 20 ns.
TRIAL_STOP = 20e-9
LEVEL_MARGIN = 0.2
TAU_SPREAD = 0.05
RUN_SECONDS = 300

LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "singular matrix", "no convergence")


class CharError(RuntimeError):
    """A characterisation run failed or gave no usable figure."""


# ============================================================================
# Waveform arithmetic
# ============================================================================

def _trace(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CharError(f"{name}: time and value must be equal 1-D arrays of 2 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CharError(f"{name}: NaN or inf in the trace")
    if np.any(np.diff(t) < 0.0) or not t[-1] > t[0]:
        raise CharError(f"{name}: time is not increasing")
    return t, v


def step_tau(t, v, t_step, v_end):
    """Time constant of a first-order settling toward v_end after t_step.

    ln of the remaining fraction is fitted over the part of the response
    between 80 % and 10 % remaining, which keeps the step's own edge and the
    numerical floor out of the fit. The response must get below 30 %.
    """
    t, v = _trace(t, v, "step")
    if not t[0] <= t_step < t[-1]:
        raise CharError("step: the step lies outside the trace")
    v_start = float(np.interp(t_step, t, v))
    span = v_end - v_start
    if abs(span) < 1e-3:
        raise CharError(f"step: only {span * 1e3:.3f} mV between start and end")
    remaining = (v_end - v) / span
    after = t > t_step
    window = after & (remaining < 0.8) & (remaining > 0.1)
    if np.count_nonzero(window) < 10 or remaining[after].min() > 0.3:
        raise CharError("step: the response does not settle below 30 % remaining")
    slope, _ = np.polyfit(t[window] - t_step, np.log(remaining[window]), 1)
    if not slope < 0.0:
        raise CharError("step: the response moves away from its end value")
    return -1.0 / slope


def high_time(t, v, level):
    """Mean time above level between a rising and the next falling crossing."""
    t, v = _trace(t, v, "clock")
    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1])
    crossings = []
    for index in change:
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        crossings.append((t[index] + fraction * (t[index + 1] - t[index]), bool(above[index + 1])))
    widths = [later - earlier
              for (earlier, rising), (later, _) in zip(crossings, crossings[1:]) if rising]
    if len(widths) < 2:
        raise CharError("clock: fewer than two whole high phases")
    return float(np.mean(widths))


def period_means(t, v, period, t_from, t_to):
    """Centres and means of v over the whole periods from t_from to t_to."""
    t, v = _trace(t, v, "average")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise CharError("average: window outside the trace")
    count = int(math.floor((t_to - t_from) / period + 1e-9))
    if count < 2:
        raise CharError("average: fewer than two whole periods")
    points = 64
    centres, means = [], []
    for k in range(count):
        start = t_from + k * period
        grid = np.linspace(start, start + period, points + 1)
        values = np.interp(grid, t, v)
        means.append(float(np.trapezoid(values, grid) / period))
        centres.append(start + 0.5 * period)
    return np.array(centres), np.array(means)


def settled_level(centres, means, tau):
    """End value a of means = a + b*exp(-t/tau), fitted with tau known."""
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    if centres.size < 3 or centres.shape != means.shape:
        raise CharError("settle: needs three or more period means")
    if not (tau > 0.0 and math.isfinite(tau)):
        raise CharError(f"settle: bad time constant {tau!r}")
    decay = np.exp(-(centres - centres[0]) / tau)
    basis = np.column_stack([np.ones_like(decay), decay])
    (level, amount), *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(level), float(amount), centres[0]


def worst_ripple(t, v, level, amount, origin, tau, period, t_from, t_to, bins=80):
    """Signed ripple of v about its settling curve at the worst clock phase.

    The residual after the fitted exponential is folded onto one clock
    period and averaged in phase bins. The bin of largest magnitude gives
    the figure, with its sign.
    """
    t, v = _trace(t, v, "ripple")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise CharError("ripple: window outside the trace")
    count = int(math.floor((t_to - t_from) / period + 1e-9))
    if count < 2:
        raise CharError("ripple: fewer than two whole periods")
    grid = t_from + (np.arange(count * bins) + 0.5) * (period / bins)
    residual = np.interp(grid, t, v) - (level + amount * np.exp(-(grid - origin) / tau))
    profile = residual.reshape(count, bins).mean(axis=0)
    worst = int(np.argmax(np.abs(profile)))
    return float(profile[worst])


def gain(levels, highs, period):
    """Differential level per second of (2*high - period) from two duties."""
    if len(levels) != 2 or len(highs) != 2:
        raise CharError("gain: needs exactly two duties")
    drive = [2.0 * high - period for high in highs]
    if abs(drive[0] - drive[1]) < 1e-12:
        raise CharError("gain: the two duties give the same high time")
    return (levels[0] - levels[1]) / (drive[0] - drive[1])


# ============================================================================
# Decision arithmetic
# ============================================================================

def decision(out_v, vdd_v):
    """True or False for a det_out near a rail, else an error."""
    if not (math.isfinite(out_v) and math.isfinite(vdd_v) and vdd_v > 0.0):
        raise CharError(f"decision: bad values {out_v!r}, {vdd_v!r}")
    if out_v > (1.0 - LEVEL_MARGIN) * vdd_v:
        return True
    if out_v < LEVEL_MARGIN * vdd_v:
        return False
    raise CharError(f"decision: det_out at {out_v:.3f} V is no logic level")


def read_trials(path, fields):
    """Rows of floats from a trial log, '#' lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != fields:
            raise CharError(f"{path.name}:{number}: {len(parts)} fields, expected {fields}")
        try:
            row = [float(part) for part in parts]
        except ValueError:
            raise CharError(f"{path.name}:{number}: not numeric: {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharError(f"{path.name}:{number}: NaN or inf")
        rows.append(row)
    if not rows:
        raise CharError(f"{path.name} holds no trials")
    return rows


def trip(trials):
    """Input in mV where det_out turns high, from (dv_mv, high) trials."""
    below = [dv for dv, high in trials if not high]
    above = [dv for dv, high in trials if high]
    if not below or not above:
        raise CharError("trip: outside the searched range")
    if max(below) >= min(above):
        raise CharError("trip: decisions are not monotonic in the input")
    return 0.5 * (max(below) + min(above))


def cm_range(trials, centre):
    """Lowest and highest common mode at which both probes decide right.

    trials holds (cm_v, probe_sign, high). A level passes when its positive
    probe decides high and its negative probe low. The passing levels must
    form one run through the centre.
    """
    verdict = {}
    for cm, sign, high in trials:
        if sign == 0:
            raise CharError("cm: probe of zero sign")
        entry = verdict.setdefault(cm, {})
        entry[sign > 0] = high == (sign > 0)
    levels = sorted(verdict)
    for cm in levels:
        if len(verdict[cm]) != 2:
            raise CharError(f"cm: level {cm:.4f} V lacks one of its two probes")
    passed = {cm: all(verdict[cm].values()) for cm in levels}
    if centre not in passed:
        raise CharError("cm: the centre was not tried")
    if not passed[centre]:
        raise CharError(f"cm: a {CM_PROBE_MV:g} mV input is decided wrong at the centre")

    ends = []
    for side in (-1, 1):
        outward = sorted((cm for cm in levels if (cm - centre) * side > 0),
                         key=lambda cm: abs(cm - centre))
        last_pass = centre
        first_fail = None
        for cm in outward:
            if passed[cm] and first_fail is None:
                last_pass = cm
            elif not passed[cm] and first_fail is None:
                first_fail = cm
            elif passed[cm]:
                raise CharError(f"cm: {cm:.4f} V passes beyond a failing {first_fail:.4f} V")
        ends.append(last_pass if first_fail is None else 0.5 * (last_pass + first_fail))
    return ends[0], ends[1]


# ============================================================================
# Runs
# ============================================================================

def run_deck(run_dir, name, text):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log_path, "w") as log:
            code = subprocess.call(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CharError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    except OSError as error:
        raise CharError(f"{name}: cannot run ngspice: {error}") from None
    log_text = log_path.read_text(errors="replace").lower()
    if code != 0:
        raise CharError(f"{name}: ngspice exited {code}, see {log_path}")
    for marker in LOG_FAILURES:
        if marker in log_text:
            raise CharError(f"{name}: ngspice reported '{marker}', see {log_path}")
    return log_path


def read_columns(path, count):
    """Scale and count vectors of a wr_singlescale wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharError(f"{path.name}: {error}") from None
    if table.shape[1] != count + 1 or table.shape[0] < 2:
        raise CharError(f"{path.name}: {table.shape} is not {count} vectors and a scale")
    if not np.all(np.isfinite(table)):
        raise CharError(f"{path.name}: NaN or inf")
    return [table[:, k] for k in range(count + 1)]


def deck_head(title, header, netlist, vdd):
    return [
        title,
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* ---- supply ----",
        "Vsup   vdd 0 {vdd}",
        "",
    ]


def detector_lines(vdd, strobe_from, swap=0.0):
    return [
        "* ---- strobe and swap from logic ----",
        f"Vclk   sclk 0 pulse(0 {vdd:.6g} {strobe_from:.6g} 50p 50p 6.35n {STROBE_PERIOD:.6g})",
        "Rclk   sclk det_clk 100",
        f"Vswap  sswap 0 {swap * vdd:.6g}",
        "Rswap  sswap det_swap 100",
        "",
        "* ---- detector and synchroniser input ----",
        "Xdet   ckp ckn det_clk det_swap det_out vdd 0 dutydet",
        "Xlp    sync det_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1",
        "Xln    sync det_out 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1",
        "",
    ]


def step_deck(header, netlist, vdd):
    """Stopped clock at the operating point, then both inputs step to vdd/2."""
    mid = vdd / 2
    rise = STEP_AT + 100e-12
    lines = deck_head("Duty detector step from a stopped clock", header, netlist, vdd) + [
        "* ---- stopped clock, then the mean of a running one ----",
        f"Vckp   sp 0 pwl(0 0 {STEP_AT:.6g} 0 {rise:.6g} {mid:.6g})",
        f"Vckn   sn 0 pwl(0 {vdd:.6g} {STEP_AT:.6g} {vdd:.6g} {rise:.6g} {mid:.6g})",
        f"Rckp   sp ckp {SOURCE_OHMS}",
        f"Rckn   sn ckn {SOURCE_OHMS}",
        "",
        "* ---- strobe held low ----",
        "Vclk   det_clk 0 0",
        "Vswap  det_swap 0 0",
        "Xdet   ckp ckn det_clk det_swap det_out vdd 0 dutydet",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        "let stop_p = v(xdet.vfp)",
        "let stop_n = v(xdet.vfn)",
        "let supply = v(vdd)",
        'echo "$&stop_p $&stop_n $&supply" > stop.txt',
        f"tran 1n {STEP_STOP:.6g}",
        "wrdata step.txt v(xdet.vfp) v(xdet.vfn)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_deck(header, netlist, vdd, duty):
    """Running 1.25 GHz clock with the filters started near their mean."""
    pulse_width = duty * PERIOD - EDGE
    lines = deck_head(f"Duty detector on a {duty:.3f} duty clock", header, netlist, vdd) + [
        "* ---- complementary CMOS clock through the buffer's output resistance ----",
        f"Vckp   sp 0 pulse(0 {vdd:.6g} 0 {EDGE:.6g} {EDGE:.6g} {pulse_width:.6g} {PERIOD:.6g})",
        f"Vckn   sn 0 pulse({vdd:.6g} 0 0 {EDGE:.6g} {EDGE:.6g} {pulse_width:.6g} {PERIOD:.6g})",
        f"Rckp   sp ckp {SOURCE_OHMS}",
        f"Rckn   sn ckn {SOURCE_OHMS}",
        f".ic v(xdet.vfp)={duty * vdd:.6g} v(xdet.vfn)={(1 - duty) * vdd:.6g}",
        "",
        *detector_lines(vdd, 2 * PERIOD),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {CLOCK_STEP:.6g} {CLOCK_STOP:.6g}",
        "wrdata clock.txt v(ckp) v(xdet.vfp) v(xdet.vfn)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decide_block(log, tag):
    """Control lines that run one trial at $level and $input and log its decision."""
    # The sources are altered in place of a reset, which rebuilt the netlist
    # for every trial. Each tran still starts from its own operating point.
    return [
        "  let input_p = $level + $input * 0.5e-3",
        "  let input_n = $level - $input * 0.5e-3",
        "  alter vckp = $&input_p",
        "  alter vckn = $&input_n",
        f"  tran 50p {TRIAL_STOP:.6g}",
        f"  meas tran out_v find v(det_out) at={TRIAL_STOP:.6g}",
        f"  meas tran vdd_v find v(vdd) at={TRIAL_STOP:.6g}",
        f'  echo "{tag} $&out_v $&vdd_v" >> {log}',
        "  let high = out_v gt vdd_v / 2",
        "  unlet out_v vdd_v",
    ]


def comparator_deck(header, netlist, vdd):
    """Offset search at vdd/2, then the common-mode range around it."""
    centre = vdd / 2
    lines = deck_head("Duty detector offset and common-mode range", header, netlist, vdd) + [
        "* ---- DC inputs through the buffer's output resistance ----",
        f"Vckp   sp 0 {centre:.6g}",
        f"Vckn   sn 0 {centre:.6g}",
        f"Rckp   sp ckp {SOURCE_OHMS}",
        f"Rckn   sn ckn {SOURCE_OHMS}",
        "",
        *detector_lines(vdd, 1e-9),
        ".control",
        "set num_threads=1",
        "",
        "* loop counters must be made before the first analysis, or they die",
        "* with its plot",
        "let step = 0",
        "let trial = 0",
        "",
        "* ---- offset at the centre, swap A ----",
        'echo "# dv_mv out_v vdd_v" > offset_trials.txt',
        f"set level = {centre:.6g}",
        f"set lo = {-OFFSET_SPAN_MV:g}",
        f"set hi = {OFFSET_SPAN_MV:g}",
        f"while step < {BISECTIONS + 2}",
        "  if step = 0",
        "    let dv = $lo",
        "  else",
        "    if step = 1",
        "      let dv = $hi",
        "    else",
        "      let dv = ($lo + $hi) / 2",
        "    end",
        "  end",
        '  set dv = "$&dv"',
        "  set input = $dv",
        *decide_block("offset_trials.txt", "$dv"),
        "  if step > 1",
        "    if high",
        "      set hi = $dv",
        "    else",
        "      set lo = $dv",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        "",
        "* ---- common-mode range, probes of either sign about the trip ----",
        f"* Trial 0 is the centre, trials 1 and {CM_BISECTIONS + 2} the rails, the rest",
        "* bisect between the last passing and the first failing level.",
        'echo "# cm_v sign out_v vdd_v" > cm_trials.txt',
        f"let probe = ($lo + $hi) / 2 + {CM_PROBE_MV:g}",
        'set plus = "$&probe"',
        f"let probe = ($lo + $hi) / 2 - {CM_PROBE_MV:g}",
        'set minus = "$&probe"',
        f"set good = {centre:.6g}",
        f"set bad = {centre:.6g}",
        f"while trial < {2 * CM_BISECTIONS + 3}",
        "  if trial = 0",
        f"    let cm = {centre:.6g}",
        "  else",
        "    if trial = 1",
        f"      set good = {centre:.6g}",
        "      set bad = 0",
        "      let cm = 0",
        "    else",
        f"      if trial = {CM_BISECTIONS + 2}",
        f"        set good = {centre:.6g}",
        f"        set bad = {vdd:.6g}",
        f"        let cm = {vdd:.6g}",
        "      else",
        "        let cm = ($good + $bad) / 2",
        "      end",
        "    end",
        "  end",
        '  set cm = "$&cm"',
        "  set level = $cm",
        "  set input = $plus",
        *decide_block("cm_trials.txt", "$cm 1"),
        '  set plus_right = "$&high"',
        "  set input = $minus",
        *decide_block("cm_trials.txt", "$cm -1"),
        "  let pass = ($plus_right) & (high eq 0)",
        f"  if (trial > 1) & (trial ne {CM_BISECTIONS + 2})",
        "    if pass",
        "      set good = $cm",
        "    else",
        "      set bad = $cm",
        "    end",
        "  end",
        "  let trial = trial + 1",
        "end",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Characterisation
# ============================================================================

def _filter_response(run_dir, header, netlist, vdd):
    run_deck(run_dir, "dutydet_step", step_deck(header, netlist, vdd))
    stop = read_trials(Path(run_dir) / "stop.txt", 3)
    if len(stop) != 1:
        raise CharError("stop.txt must hold one line")
    stop_p, stop_n, supply = stop[0]
    if abs(supply - vdd) > 1e-3:
        raise CharError(f"the header's vdd ({supply:.4f} V) is not the corner's {vdd:.4f} V")
    t, vfp, vfn = read_columns(Path(run_dir) / "step.txt", 2)
    taus = [step_tau(t, vfp, STEP_AT, vdd / 2), step_tau(t, vfn, STEP_AT, vdd / 2)]
    if abs(taus[0] - taus[1]) > TAU_SPREAD * max(taus):
        raise CharError(f"the two filters settle at {taus[0] * 1e9:.1f} and {taus[1] * 1e9:.1f} ns")
    return stop_p, stop_n, float(np.mean(taus))


def _clock_levels(run_dir, header, netlist, vdd, duty, tau):
    name = f"dutydet_clock_{round(duty * 1000):03d}"
    run_deck(run_dir, name, clock_deck(header, netlist, vdd, duty))
    t, ckp, vfp, vfn = read_columns(Path(run_dir) / "clock.txt", 3)
    (Path(run_dir) / "clock.txt").rename(Path(run_dir) / f"{name}.txt")
    window = t >= FIT_FROM
    high = high_time(t[window], ckp[window], vdd / 2)
    stop = FIT_FROM + math.floor((CLOCK_STOP - FIT_FROM) / PERIOD) * PERIOD
    fits = []
    for trace in (vfp, vfn):
        centres, means = period_means(t, trace, PERIOD, FIT_FROM, stop)
        fits.append(settled_level(centres, means, tau))
    (level_p, amount_p, origin), (level_n, amount_n, _) = fits
    difference = vfp - vfn
    ripple = worst_ripple(t, difference, level_p - level_n, amount_p - amount_n, origin,
                          tau, PERIOD, FIT_FROM, stop)
    return level_p - level_n, high, ripple


def _comparator(run_dir, header, netlist, vdd):
    """Offset in mV and the common-mode range in V from the comparator searches."""
    run_dir = Path(run_dir)
    run_deck(run_dir, "dutydet_comparator", comparator_deck(header, netlist, vdd))
    offset_rows = read_trials(run_dir / "offset_trials.txt", 3)
    if len(offset_rows) != BISECTIONS + 2:
        raise CharError(f"offset search logged {len(offset_rows)} trials")
    offset = trip([(dv, decision(out, supply)) for dv, out, supply in offset_rows])
    cm_rows = read_trials(run_dir / "cm_trials.txt", 4)
    if len(cm_rows) != 2 * (2 * CM_BISECTIONS + 3):
        raise CharError(f"common-mode search logged {len(cm_rows)} trials")
    cm_low, cm_high = cm_range(
        [(cm, sign, decision(out, supply)) for cm, sign, out, supply in cm_rows],
        float(f"{vdd / 2:.6g}"))
    return offset, cm_low, cm_high


def characterise(header, netlist, run_dir, vdd):
    """Detector parameters for model_params.txt at the corner of header."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharError(f"{path} is missing")
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise CharError(f"vdd {vdd!r} is not a supply voltage")

    # ---- filter ----
    stop_p, stop_n, tau = _filter_response(run_dir, header, netlist, vdd)

    # ---- gain and ripple ----
    levels, highs, ripples = [], [], []
    for duty in GAIN_DUTIES:
        level, high, ripple = _clock_levels(run_dir, header, netlist, vdd, duty, tau)
        levels.append(level)
        highs.append(high)
        ripples.append(ripple)
    slope = gain(levels, highs, PERIOD)

    # ---- comparator ----
    offset, cm_low, cm_high = _comparator(run_dir, header, netlist, vdd)

    return {
        "det_gain_mv_per_ps": slope * 1e3 * 1e-12,
        "det_offset_mv": offset,
        "det_tau_ns": tau * 1e9,
        "det_ripple_mv": ripples[0] * 1e3,
        "det_cm_min_v": cm_low,
        "det_cm_max_v": cm_high,
        "det_stop_p_v": stop_p,
        "det_stop_n_v": stop_n,
    }
