# ----------------------------------------------------------------------------
# outnoise.py    far-end output noise and supply sensitivity
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from model import blocks
from txmeas.errors import MeasureError

CHANNEL = blocks.CHANNEL

# ============================================================================
# Settings
# ============================================================================

# noise band
F_LOW            = 1e6        # Hz, below it the noise is baseline wander, not jitter or eye noise
F_HIGH           = 1e13       # Hz, the far-end pole is near 30 GHz and its tail falls as 1/f^2
POINTS_PER_DEC   = 20
SUMMARY          = 1          # points per summary, keeps every point of every device
CONVERGED_PCT    = 3.0        # greatest share of the far-end variance in the last decade
CHECK_TOLERANCE  = 0.01       # device contributions against the total density

# MUX output levels that feed the pre-drivers, inside the 0.55 to 0.75 V window
MUX_SWING        = 0.60       # V per side
MUX_OHMS         = 1000       # source impedance of the MUX outputs, noiseless

# supply step and ripple
# The specification bounds the supplies to 5 % and states no ripple. The BER
# estimate assumes a slow ripple of 10 mV peak on vdd_clk and vdd_mux alike,
# under 1 % of vdd, for a decoupled supply.
STEP_MV          = 10.0
RIPPLE_MV        = 10.0       # peak
LINEARITY_PCT    = 20.0       # worst mismatch of the +step and -step slopes, the bench fails above it

# transient of the clock path
RATE             = 2.5e9
DUTY             = 0.45
CLOCK_SWING      = 0.8        # V, open-circuit per side, through 50 ohm
CLOCK_EDGE_2080  = 60e-12     # s
CLOCK_DELAY      = 0.5e-9     # s
PIN_OHMS         = 200        # serialiser outputs and bench controls
SETTLE           = 60e-9      # s, the clock starts 8 ns after en_clk at slow_cold and vsrc settles with 17 ns at slow
MEASURE          = 3.6e-9     # s, four crossings of each sense or more after SETTLE
STEP_MAX         = 10e-12     # s, time step cap of the transient
EN_CLK_RISE      = (0.1e-9, 0.15e-9)  # s, en_clk ramp, ahead of the first clock edge
STEP_RAMP        = (0.2e-9, 1.2e-9)   # s, a supply step ramps in here, long before the window
DRIFT_MAX        = 1e-12      # s, change of a supply's delay shift from the first to the second half

FAR_END_OHMS     = 50
FAR_END_CAP      = "200f"

BOLTZMANN        = 1.380649e-23

LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "could not find", "unknown subckt", "no such", "not a valid", "ignored")

# Contributors by instance path; the first match wins. The drawn driver's
# devices are renumbered in its extracted netlist, so its back-terminations
# are counted with the rest of the driver.
GROUPS = (
    ("driver",           ("xdrv",)),
    ("predriver",        ("xprem", "xprep", "xprec")),
    ("bias",             ("xbias",)),
    ("pad",              ("xpad",)),
    ("channel",          ("xchan",)),
    ("far_end",          ("rrxp", "rrxn")),
)
TX_GROUPS = ("predriver", "driver")


# ============================================================================
# ngspice
# ============================================================================

def run_ngspice(run_dir, name, deck):
    """Run deck in run_dir as NAME.sp, failing on a non-zero exit or an error line."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.sp").write_text(deck)
    log_path = run_dir / f"{name}.log"
    with open(log_path, "w") as log:
        try:
            code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                   stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"ngspice did not start: {error}") from None
    text = log_path.read_text(errors="replace").lower()
    if code != 0:
        raise MeasureError(f"ngspice exited {code}, see {log_path}")
    for marker in LOG_FAILURES:
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}', see {log_path}")
    return log_path


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by name, with the plot name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    fields, names, start = {}, [], None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for entry in lines[number + 1:number + 1 + count]:
                tokens = entry.split()
                if len(tokens) < 2:
                    raise MeasureError(f"{path}: garbled variable line {entry!r}")
                names.append(tokens[1].lower())
            continue
        if line.startswith("Values:"):
            start = number + 1
            break
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if start is None or len(names) != count or count < 2 or points < 2:
        raise MeasureError(f"{path}: header holds {len(names)} of {count} variables")
    if "real" not in fields.get("Flags", "") or "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: plot is not real")

    tokens = " ".join(lines[start:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise MeasureError(f"{path} holds NaN or inf")
    return fields.get("Plotname", ""), {name: table[:, k + 1] for k, name in enumerate(names)}


# ============================================================================
# Noise arithmetic
# ============================================================================

def integrate_psd(f, psd):
    """Integral of a power density over f, exact for a power law between points."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise MeasureError("frequency and density must be equal vectors of two points or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("a noise density is negative or not finite")
    total = 0.0
    for k in range(f.size - 1):
        f1, f2, y1, y2 = f[k], f[k + 1], psd[k], psd[k + 1]
        if y1 <= 0 or y2 <= 0:
            total += 0.5 * (y1 + y2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(y2 / y1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += y1 * f1 * math.log(ratio)
        else:
            total += y1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def cumulative_rms(f, density):
    """rms noise integrated from f[0] to each f, of a density in V/rtHz."""
    psd = np.asarray(density, dtype=float) ** 2
    return np.array([0.0] + [math.sqrt(integrate_psd(f[:k + 1], psd[:k + 1]))
                             for k in range(1, len(f))])


def device_totals(vectors):
    """Each device's own output density from ngspice's onoise_* vectors.

    ngspice writes a device's total as onoise_NAME and its sources as
    onoise_NAME_SOURCE, so a name that heads another name is a total and the
    names under it are dropped.
    """
    names = sorted(name[len("onoise_"):] for name in vectors
                   if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        if any(name.startswith(head + "_") for head in totals):
            continue
        totals[name] = vectors["onoise_" + name]
    return totals


def group_of(device):
    tokens = device.lower().split(".")
    for group, heads in GROUPS:
        for head in heads:
            parts = head.split(".")
            for k in range(len(tokens) - len(parts) + 1):
                if tokens[k:k + len(parts)] == parts:
                    return group
    return "bench"


def noise_shares(f, vectors):
    """Total rms and the rms of each contributor group, in V, over f.

    The groups' power densities must add up to ngspice's own total, which
    catches a device read twice or missed.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("the noise plot holds no onoise_spectrum")
    total_psd = vectors["onoise_spectrum"] ** 2
    groups = {}
    for device, density in device_totals(vectors).items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + density ** 2
    if not groups:
        raise MeasureError("the noise plot holds no device contributions")
    summed = sum(groups.values())
    worst = float(np.max(np.abs(summed - total_psd) / np.maximum(total_psd, 1e-60)))
    if worst > CHECK_TOLERANCE:
        raise MeasureError(f"device noise adds up to the total within {worst:.1%} only")
    rms = {group: math.sqrt(integrate_psd(f, psd)) for group, psd in groups.items()}
    return math.sqrt(integrate_psd(f, total_psd)), rms


def rms_below(f, density, limit):
    within = f <= limit
    if np.count_nonzero(within) < 2:
        raise MeasureError(f"the band holds no two points below {limit:g} Hz")
    return math.sqrt(integrate_psd(f[within], density[within] ** 2))


def band_figures(f, density):
    """rms over the band and the share of its variance in the last decade."""
    total = integrate_psd(f, density ** 2)
    if total <= 0:
        raise MeasureError("the noise integrates to zero")
    below = f <= f[-1] / 10
    if np.count_nonzero(below) < 2:
        raise MeasureError("the band spans less than one decade")
    last_decade = 1 - integrate_psd(f[below], density[below] ** 2) / total
    return math.sqrt(total), 100 * last_decade


# ============================================================================
# Noise deck
# ============================================================================

def level(bit, vdd):
    return vdd if bit else 0.0


def code_sources(vdd, post, pre):
    lines = [f"Vpost{k} post{k} 0 {level((post >> k) & 1, vdd)}" for k in range(4)]
    lines += [f"Vpre{k}  pre{k} 0 {level((pre >> k) & 1, vdd)}" for k in range(3)]
    lines += [f"Vend  en_drv 0 {vdd}", f"Venp  en_pre 0 {level(pre != 0, vdd)}"]
    return lines


def driver_chain():
    """Pre-drivers, driver, pads, channel and far-end termination, wired as tx_lane."""
    return [
        "xprem main_p main_n ib_pre_m en_drv dmain_p dmain_n vdd_pre 0 predriver",
        "xprep post_p post_n ib_pre_p en_drv dpost_p dpost_n vdd_pre 0 predriver",
        "xprec pre_p pre_n ib_pre_c en_pre dpre_p dpre_n vdd_pre 0 predriver",
        "xdrv dmain_p dmain_n dpost_p dpost_n dpre_p dpre_n ib_drv_m ib_drv_p ib_drv_c en_drv en_pre",
        "+ post0 post1 post2 post3 pre0 pre1 pre2 outp outn vdd_drv 0 driver",
        "xpad outp outn vdd_drv 0 pad",
        "xchan outp outn farp farn channel",
        f"Rrxp farp vddrx {FAR_END_OHMS}",
        f"Rrxn farn vddrx {FAR_END_OHMS}",
        f"Crxp farp 0 {FAR_END_CAP}",
        f"Crxn farn 0 {FAR_END_CAP}",
    ]


def bias_instance(swing):
    return (f"xbias iref en_pre {blocks.swing_pins(swing)} ib_clk ib_pre_m ib_pre_p ib_pre_c "
            "ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias 0 bias")


def noise_deck(header, netlist, vdd, pre, post, channel=CHANNEL, swing=blocks.RESET_SWING):
    high, low = vdd, vdd - MUX_SWING
    decades = math.log10(F_HIGH / F_LOW)
    lines = [
        "hostside-cml-tx output noise, data static high",
        f".include {header}",
        f".include {netlist}",
        f".include {channel}",
        "",
        "* supplies",
        *[f"V{name:<5} vdd_{name} 0 {vdd}" for name in ("bias", "pre", "drv")],
        f"Vrx    vddrx 0 {vdd}",
        "Iref   vdd_bias iref 100u",
        "",
        "* MUX outputs held at one, every tap's true side high. The MUX's own",
        "* noise is not part of this figure, so its source resistors are noiseless.",
        f"Vhigh  mux_high 0 {high} ac 1",
        f"Vlow   mux_low 0 {low}",
        *[f"Rm{tap}p mux_high {tap}_p {MUX_OHMS} noisy=0" for tap in ("main", "post", "pre")],
        *[f"Rm{tap}n mux_low {tap}_n {MUX_OHMS} noisy=0" for tap in ("main", "post", "pre")],
        "",
        "* codes and enables",
        *code_sources(vdd, post, pre),
        "",
        "* bias, with the MUX rail and the clock mirror unloaded",
        bias_instance(swing),
        "",
        *driver_chain(),
        "",
        "* The noise analysis solves its own operating point, which needs more",
        "* iterations than the default before gmin stepping takes over.",
        ".option itl1=1000",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "print v(outp) v(outn) v(farp) v(farn)",
        # A summary count makes ngspice keep each device's density as well.
        f"noise v(farp,farn) Vhigh dec {POINTS_PER_DEC} {F_LOW:g} {F_HIGH:g} {SUMMARY}",
        "setplot noise1",
        "write noise_far.raw all",
        f"noise v(outp,outn) Vhigh dec {POINTS_PER_DEC} {F_LOW:g} {F_HIGH:g} {SUMMARY}",
        "setplot noise3",
        "write noise_pad.raw all",
        ".endc",
        ".end",
    ]
    if decades < 2:
        raise MeasureError("the noise band must span two decades or more")
    return "\n".join(lines) + "\n"


def read_noise_plot(path):
    plot, vectors = read_raw(path)
    if "noise spectral density" not in plot.lower():
        raise MeasureError(f"{path} holds the plot '{plot}', not noise densities")
    if "frequency" not in vectors:
        raise MeasureError(f"{path} holds no frequency vector")
    return vectors["frequency"], vectors


def far_end_noise(header, netlist, run_dir, vdd, pre, post, swing=blocks.RESET_SWING,
                  channel=CHANNEL):
    """Differential rms noise at the far end and at the pads, static data, in mV."""
    run_dir = Path(run_dir)
    for name in ("noise_far.raw", "noise_pad.raw"):
        (run_dir / name).unlink(missing_ok=True)
    run_ngspice(run_dir, "noise", noise_deck(header, netlist, vdd, pre, post, channel, swing))

    f, far = read_noise_plot(run_dir / "noise_far.raw")
    total, groups = noise_shares(f, far)
    rms, last_decade = band_figures(f, far["onoise_spectrum"])
    pad_f, pad = read_noise_plot(run_dir / "noise_pad.raw")
    pad_rms, pad_last = band_figures(pad_f, pad["onoise_spectrum"])
    tx = math.sqrt(sum(groups.get(group, 0.0) ** 2 for group in TX_GROUPS))

    # rms up to 10 GHz as well, where the channel has taken the transmitter's noise down
    results = {
        "noise_mv": rms * 1e3,
        "tx_noise_mv": tx * 1e3,
        "pad_noise_mv": pad_rms * 1e3,
        "noise_10g_mv": rms_below(f, far["onoise_spectrum"], 10e9) * 1e3,
        "pad_noise_10g_mv": rms_below(pad_f, pad["onoise_spectrum"], 10e9) * 1e3,
        "last_decade_pct": last_decade,
        "pad_last_decade_pct": pad_last,
        "band_low_hz": float(f[0]),
        "band_high_hz": float(f[-1]),
    }
    results.update({f"share_{group}_mv": value * 1e3 for group, value in sorted(groups.items())})
    if abs(total - rms) > 1e-6 * rms:
        raise MeasureError("the total density and the band integral disagree")
    # The pad's integral is not gated: above 100 GHz the ESD diodes' series
    # resistance keeps adding noise at the pad, which the channel stops.
    if last_decade > CONVERGED_PCT:
        raise MeasureError(f"the far-end noise integral has not converged: {last_decade:.2f} % "
                           "of its variance lies in the last decade")
    return results


# ============================================================================
# Crossing arithmetic
# ============================================================================

def crossings(t, v, start, stop):
    """Linear-interpolated zero crossings of v inside [start, stop], with +1 rising, -1 falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasureError("time must rise and every value be finite")
    above = v > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    sense = np.where(above[index + 1], 1, -1)
    keep = (times >= start) & (times <= stop)
    return times[keep], sense[keep]


def path_delays(clock, far, period):
    """Delay of each far-end crossing from the latest clock crossing of the
    same sense before it, modulo one clock period.

    Both are (times, senses) pairs; the result holds (times, delays) of the
    rising and of the falling far-end crossings apart.
    """
    found = {}
    for sense in (1, -1):
        ck = clock[0][clock[1] == sense]
        fe = far[0][far[1] == sense]
        if ck.size < 2 or fe.size < 2:
            raise MeasureError(f"too few {'rising' if sense > 0 else 'falling'} crossings")
        spans = np.diff(ck)
        if np.any(np.abs(spans - period) > 0.05 * period):
            raise MeasureError("the clock crossings are not one period apart")
        fe = fe[fe > ck[0]]
        if fe.size < 2:
            raise MeasureError("no far-end crossing after the first clock crossing")
        latest = ck[np.searchsorted(ck, fe, side="right") - 1]
        found[sense] = (fe, np.mod(fe - latest, period))
    return found


def delay_shift(nominal, moved, period, window):
    """Mean change of the delays, crossing by crossing, wrapped into half a
    period either way.

    Each nominal crossing inside window is paired with the moved run's
    crossing nearest in time. The change must hold from the first half of
    the window to the second, so a chain still settling differently in the
    two runs fails.
    """
    times, nominal = (np.asarray(part, dtype=float) for part in nominal)
    moved_times, moved = (np.asarray(part, dtype=float) for part in moved)
    inside = (times >= window[0]) & (times <= window[1])
    times, nominal = times[inside], nominal[inside]
    if nominal.size < 4 or moved.size < 1:
        raise MeasureError(f"{nominal.size} nominal crossings in the window, at least 4 needed")
    nearest = np.abs(moved_times[None, :] - times[:, None]).argmin(axis=1)
    if np.any(np.abs(moved_times[nearest] - times) > period / 4):
        raise MeasureError("a nominal crossing has no crossing of the moved run near it")
    shifts = (moved[nearest] - nominal + period / 2) % period - period / 2
    half = shifts.size // 2
    drift = abs(float(np.mean(shifts[half:]) - np.mean(shifts[:half])))
    if drift > DRIFT_MAX:
        raise MeasureError(f"the delay shift moves by {drift * 1e12:.3f} ps inside the window")
    return float(np.mean(shifts)), drift


def slopes(delays, step_mv, period, window):
    """ps/mV of each sense from the delays at -step, nominal and +step (keys
    -1, 0, 1), and the worst drift of a shift inside the window in ps."""
    found, worst = {}, 0.0
    for sense in (1, -1):
        up, drift_up = delay_shift(delays[0][sense], delays[1][sense], period, window)
        down, drift_down = delay_shift(delays[0][sense], delays[-1][sense], period, window)
        found[sense] = (up * 1e12 / step_mv, -down * 1e12 / step_mv)
        worst = max(worst, drift_up * 1e12, drift_down * 1e12)
    return found, worst


def central(pair):
    return 0.5 * (pair[0] + pair[1])


def mismatch_pct(pair):
    mean = central(pair)
    if mean == 0:
        return 0.0 if pair[0] == pair[1] else math.inf
    return 100 * abs(pair[0] - pair[1]) / abs(mean)


def check_linearity(linearity_pct):
    """Fail when the +step and -step slopes of a sense disagree by more than
    LINEARITY_PCT, which means a run left the nominal run's operating state."""
    if not math.isfinite(linearity_pct) or linearity_pct > LINEARITY_PCT:
        raise MeasureError(f"the +{STEP_MV:g} and -{STEP_MV:g} mV slopes differ by "
                           f"{linearity_pct:.1f} %, above {LINEARITY_PCT:g} %")


def supply_dj(clk_slopes, mux_slopes, ripple_mv):
    """Peak-to-peak crossing spread from ripple_mv peak on each supply.

    The ripple is taken as slow against the path delay and in the worst phase
    of the two supplies, so each crossing moves by the sum of the magnitudes,
    and the sense that moves most sets the spread. Each sense keeps its own
    slopes, so a duty change that the supply makes is counted in full.
    """
    worst = max(abs(central(clk_slopes[sense])) + abs(central(mux_slopes[sense]))
                for sense in (1, -1))
    return 2 * ripple_mv * worst


# ============================================================================
# Supply-sensitivity deck
# ============================================================================

def bench_clock(vdd):
    period = 2 / RATE
    edge = CLOCK_EDGE_2080 / 0.6
    flat = DUTY * period - edge
    low = vdd - CLOCK_SWING
    return [
        "* host clock, CML with 50 ohm loads to vdd",
        f"Vckp  ckp_src 0 PULSE({low} {vdd} {CLOCK_DELAY} {edge} {edge} {flat} {period})",
        f"Vckn  ckn_src 0 PULSE({vdd} {low} {CLOCK_DELAY} {edge} {edge} {flat} {period})",
        "Rckp  ckp_src ckin_p 50",
        "Rckn  ckn_src ckin_n 50",
    ]


# serialiser outputs held so that the main core sends 1010 and the post and
# pre cores its neighbours, each the opposite bit
HELD_BITS = {"mf": 1, "ms": 0, "pf": 0, "ps": 1, "cf": 0, "cs": 1}
CORES     = (("main", "mf", "ms"), ("post", "pf", "ps"), ("pre", "cf", "cs"))


def mux_inputs(vdd):
    lines = ["Vser1 ser_high 0 " + str(vdd), "Vser0 ser_low 0 0"]
    for name, bit in HELD_BITS.items():
        true, false = ("ser_high", "ser_low") if bit else ("ser_low", "ser_high")
        lines += [f"R{name}  {true} {name} {PIN_OHMS}", f"R{name}b {false} {name}b {PIN_OHMS}"]
    return lines


def latch_separator(netlist):
    """'.' for the MUX schematic's nested cores, '_' for the flat extracted cell."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace").lower()
    nested = re.search(r"^\s*\.subckt\s+mux_core\b", text, re.MULTILINE) is not None
    flat = re.search(r"\bxmain_l1p\b", text) is not None
    if nested == flat:
        raise MeasureError(f"{path} holds {'both' if flat else 'neither'} of the MUX "
                           "schematic's cores and the extracted cell's latch nets")
    return "." if nested else "_"


def starting_state(netlist, vdd, pre):
    """.ic lines that start every clocked MUX latch resolved to its held bit.

    With en_clk low at the operating point, ckb stands high, so latches 1, 3
    and 5 hold, 2 and 4 follow them and the selector passes latch 5. The
    outputs are left to the selector, because forcing them too stopped the
    operating point at slow_cold with vdd_mux 10 mV low. The pre core is
    clocked only with a pre code, and without one its nets sit at vdd.
    """
    separator = latch_separator(netlist)
    low = vdd - MUX_SWING
    lines = []
    for core, first, second in CORES:
        if core == "pre" and not pre:
            continue
        bits = {1: HELD_BITS[first], 2: HELD_BITS[first]}
        bits.update({k: HELD_BITS[second] for k in (3, 4, 5)})
        for latch, bit in bits.items():
            node = f"xmux.x{core}{separator}l{latch}"
            high_side, low_side = ("p", "n") if bit else ("n", "p")
            lines.append(f".ic v({node}{high_side})={vdd:g} v({node}{low_side})={low:g}")
    return lines


def stepped_supply(vdd, step_mv):
    """A supply source value: vdd, or a ramp from vdd to vdd plus the step."""
    if step_mv == 0:
        return f"{vdd}"
    return (f"PWL(0 {vdd} {STEP_RAMP[0]} {vdd} {STEP_RAMP[1]} "
            f"{vdd + step_mv * 1e-3:.6g})")


def supply_deck(header, netlist, vdd, setting, pre, post, clk_mv, mux_mv, channel=CHANNEL,
                swing=blocks.RESET_SWING):
    dcc_bits = [(setting >> (k + 1)) & 1 for k in range(5)]
    stop = SETTLE + MEASURE
    lines = [
        "hostside-cml-tx clock path to the far end, 1010 from a static MUX",
        f".include {header}",
        f".include {netlist}",
        f".include {channel}",
        "",
        "* supplies",
        *[f"V{name:<5} vdd_{name} 0 {vdd}" for name in ("bias", "pre", "drv")],
        "* A step starts from the nominal supply, so every run solves the same",
        "* operating point. Stepped at DC, the vdd_mux runs at slow_cold found none.",
        f"Vclk   vdd_clk 0 {stepped_supply(vdd, clk_mv)}",
        f"Vmux   vdd_mux 0 {stepped_supply(vdd, mux_mv)}",
        f"Vrx    vddrx 0 {vdd}",
        "Iref   vdd_bias iref 100u",
        "",
        *bench_clock(vdd),
        "",
        "* codes and enables",
        *code_sources(vdd, post, pre),
        *[f"Vdcc{k} dcc{k} 0 {level(bit, vdd)}" for k, bit in enumerate(dcc_bits)],
        f"Vdcch dcc_half 0 {level(setting & 1, vdd)}",
        "* en_clk is low at the operating point as in the lane. With the clock",
        "* buffer on, the static clock leaves the MUX latches at a point that",
        "* only source stepping finds at typical and nothing finds at slow_cold.",
        f"Ven   en_src 0 PWL(0 0 {EN_CLK_RISE[0]} 0 {EN_CLK_RISE[1]} {vdd})",
        f"Renc  en_src en_clk {PIN_OHMS}",
        "Vdet  det_low 0 0",
        f"Rdetc det_low det_clk {PIN_OHMS}",
        f"Rdets det_low det_swap {PIN_OHMS}",
        "Cdet  det_out 0 10f",
        "",
        "* serialiser outputs, static",
        *mux_inputs(vdd),
        "",
        "* Every clocked latch starts resolved to its held bit. Left free, the",
        "* operating point puts some or all of them at a balanced point near",
        "* 0.9 V, which one run leaves at once and another only at the first",
        "* clock edge. Each then starts a different vsrc transient, and at",
        "* slow_cold its remainder moved the far end's rising and falling",
        "* crossings 10 to 20 ps apart in opposite directions.",
        *starting_state(netlist, vdd, pre),
        "",
        "* clock buffer, its detector load, MUX and bias as in tx_lane",
        bias_instance(swing),
        "xclk ckin_p ckin_n ib_clk en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd_clk 0 clkbuf",
        "xdet ckp ckn det_clk det_swap det_out vdd_bias 0 dutydet",
        "xmux ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb main_p main_n post_p post_n",
        "+ pre_p pre_n vdd_mux vdd_mux 0 mux",
        "",
        *driver_chain(),
        "",
        "* KLU is kept out of the noise deck only; the transient takes a third less time with it.",
        ".option klu",
        ".option noinit",
        ".control",
        "set num_threads=1",
        "save v(ckin_p) v(ckin_n) v(farp) v(farn)",
        f"tran {STEP_MAX} {stop} 0 {STEP_MAX}",
        "wrdata supply_wave.txt v(ckin_p) v(ckin_n) v(farp) v(farn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if table.shape[0] < 2 or table.shape[1] != 8:
        raise MeasureError(f"{path} holds {table.shape} values, expected 4 vectors of time and value")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or inf")
    t = table[:, 0]
    for k in (2, 4, 6):
        if not np.array_equal(table[:, k], t):
            raise MeasureError(f"{path}: the vectors' time columns differ")
    return t, table[:, 1] - table[:, 3], table[:, 5] - table[:, 7]


def chain_delays(path):
    t, clock, far = read_wave(path)
    period = 2 / RATE
    if t[-1] < SETTLE + MEASURE - period:
        raise MeasureError(f"{path} ends at {t[-1] * 1e9:.2f} ns")
    ck = crossings(t, clock, SETTLE - 2 * period, t[-1])
    fe = crossings(t, far, SETTLE - period / 2, t[-1])
    return path_delays(ck, fe, period)


def supply_sensitivity(header, netlist, run_dir, vdd, setting, pre, post,
                       swing=blocks.RESET_SWING, channel=CHANNEL):
    """Clock-to-far-end delay against vdd_clk and vdd_mux, and the DJ of a ripple."""
    run_dir = Path(run_dir)
    period = 2 / RATE
    cases = {"nominal": (0, 0), "clk_up": (STEP_MV, 0), "clk_down": (-STEP_MV, 0),
             "mux_up": (0, STEP_MV), "mux_down": (0, -STEP_MV)}
    delays = {}
    for name, (clk_mv, mux_mv) in cases.items():
        folder = run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "supply_wave.txt").unlink(missing_ok=True)
        run_ngspice(folder, "supply", supply_deck(header, netlist, vdd, setting, pre, post,
                                                  clk_mv, mux_mv, channel, swing))
        delays[name] = chain_delays(folder / "supply_wave.txt")

    window = (SETTLE, SETTLE + MEASURE - period / 4)
    clk, clk_drift = slopes({0: delays["nominal"], 1: delays["clk_up"], -1: delays["clk_down"]},
                            STEP_MV, period, window)
    mux, mux_drift = slopes({0: delays["nominal"], 1: delays["mux_up"], -1: delays["mux_down"]},
                            STEP_MV, period, window)
    linearity = max(mismatch_pct(pair) for pair in list(clk.values()) + list(mux.values()))
    results = {
        "clk_ps_per_mv": 0.5 * (central(clk[1]) + central(clk[-1])),
        "mux_ps_per_mv": 0.5 * (central(mux[1]) + central(mux[-1])),
        "clk_rise_ps_per_mv": central(clk[1]),
        "clk_fall_ps_per_mv": central(clk[-1]),
        "mux_rise_ps_per_mv": central(mux[1]),
        "mux_fall_ps_per_mv": central(mux[-1]),
        "linearity_pct": linearity,
        "shift_drift_ps": max(clk_drift, mux_drift),
        "ripple_mv": RIPPLE_MV,
        "supply_dj_ps": supply_dj(clk, mux, RIPPLE_MV),
        "step_mv": STEP_MV,
        "far_phase_rise_ps": float(np.mean(delays["nominal"][1][1])) * 1e12,
        "far_phase_fall_ps": float(np.mean(delays["nominal"][-1][1])) * 1e12,
    }
    return results
