#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mux_post.py    MUX swing, errors, hand-overs and pre core gating
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import cpu, figures  # noqa: E402
from txmeas.bits import align, sample  # noqa: E402
from txmeas.errors import MeasureError, trace, vector, within  # noqa: E402
from txmeas.prbs import pack_words, prbs7  # noqa: E402
from txmeas.wave import read_wrdata  # noqa: E402

# ============================================================================
# Bench facts
# ============================================================================

UI          = 400e-12
PERIOD      = 2 * UI

# The deck runs the clocks under reset for START and stores the wave from then on
START       = 8e-9

# Words as the deck drives them, a lone 1 in a field of zeros and then PRBS7
WORDS       = [0x00, 0x00, 0x10, 0x00] + pack_words(prbs7(64)) + [0x00]
WORD_START  = START + 7.2e-9
WORD_PERIOD = 3.2e-9
LOAD_MARGIN = 0.3e-9       # least time from a word change to its load edge

# Reset release, and the end of start-up for the swing figures
RELEASE     = START + 4.2e-9
RELEASE_TOL = 0.1e-9
STEADY      = START + 12e-9

# One analysis with en_pre high and a shorter one with en_pre low, in which
# the pre core is gated off and only main and post run
CORES = ("main", "post", "pre")
CASES = {
    "high": ("mux_wave.txt",     ("main", "post", "pre")),
    "low":  ("mux_low_wave.txt", ("main", "post")),
}

# Latch outputs are sampled at the end of their hold phase. Latches 1, 3 and
# 5 hold while ckp is low, latches 2 and 4 while ckp is high. Samples sit
# EARLY before the ckp edge, inside the cell's own clock delay.
LATCH_HOLD_END = {1: "rise", 2: "fall", 3: "rise", 4: "fall", 5: "rise"}
EARLY          = 20e-12

RUN         = 5            # equal bits before a held level
LONE_GAP    = 8            # zeros either side of the lone 1
MAX_LAG     = 40

# Hand-overs between equal bits judged on each output, and the longest
# pre-driver delay that still pairs its crossings with the MUX's
LEAST_HANDOVERS = 8
LONGEST_DELAY   = UI / 2

# Clock hand-over thresholds: mid-rail, and where the clock drivers conduct
DRIVER_ON   = 0.9

# A gated core's clocks must stay below this, well under the drivers' threshold
GATED_CLOCK = 0.1

# The pre core's supply current with en_pre high must at least reach this
LEAST_ON_CURRENT = 0.5e-3

SUPPLY = {"main": "vddm", "post": "vddm", "pre": "vddc"}
CLOCK_SUFFIX = {"main": "m", "post": "p", "pre": "c"}


def latch_name(core, latch, side):
    return f"xmux.x{core}.l{latch}{side}"


def clock_name(core, phase):
    return f"xmux.ck{phase}_{CLOCK_SUFFIX[core]}"


def wave_names():
    names = ["ckp", "ck312", "rst", "vsrc", "vddm", "vddc", "ipre"]
    names += [f"w{bit}" for bit in range(8)]
    names += [f"{core}_{side}" for core in CORES for side in "pn"]
    names += [f"d{core}_{side}" for core in CORES for side in "pn"]
    names += [clock_name(core, phase) for core in CORES for phase in "ab"]
    for core in CORES:
        for latch in range(1, 6):
            names += [latch_name(core, latch, "p"), latch_name(core, latch, "n")]
    return names


# ============================================================================
# Measurements
# ============================================================================

def edges(t, v, threshold, rising):
    """Linear-interpolated crossing times of threshold, rising or falling."""
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_edges(t, ckp, t_from):
    """Rising and falling ckp edges after t_from, checked against the bit rate."""
    threshold = 0.5 * (np.max(ckp) + np.min(ckp))
    if np.max(ckp) - np.min(ckp) < 0.5:
        raise MeasureError("ckp does not toggle")
    rises = edges(t, ckp, threshold, True)
    falls = edges(t, ckp, threshold, False)
    rises, falls = rises[rises > t_from], falls[falls > t_from]
    for name, times in (("rising", rises), ("falling", falls)):
        if len(times) < 8:
            raise MeasureError(f"only {len(times)} {name} ckp edges after {t_from:g} s")
        if np.max(np.abs(np.diff(times) - PERIOD)) > 0.05 * PERIOD:
            raise MeasureError(f"{name} ckp edges are not {PERIOD:g} s apart")
    return rises, falls


def levels(t, p, n, times):
    """Differential level at each time; raises outside the waveform."""
    if len(times) == 0:
        raise MeasureError("no sample times")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("sample times outside the waveform")
    return np.interp(times, t, p) - np.interp(times, t, n)


def held_levels(diff, run=RUN):
    """|diff| at samples that end a run of at least `run` equal decisions."""
    diff = np.asarray(diff, dtype=float)
    bits = diff > 0
    held = []
    count = 0
    for k in range(len(bits)):
        count = count + 1 if k and bits[k] == bits[k - 1] else 1
        if count >= run:
            held.append(abs(diff[k]))
    return np.array(held)


def swing_figures(series):
    """(least swing, greatest swing, least held swing) over named series.

    The swing of one side is taken as |vp - vn| at a sample, which is that
    side's excursion while the high side sits at vdd.
    """
    if not series:
        raise MeasureError("no outputs to judge")
    least, greatest, held = np.inf, -np.inf, np.inf
    for name, diff in series.items():
        diff = np.asarray(diff, dtype=float)
        if len(diff) < 2 * RUN or not np.all(np.isfinite(diff)):
            raise MeasureError(f"{name}: too few or bad samples")
        least = min(least, float(np.min(np.abs(diff))))
        greatest = max(greatest, float(np.max(np.abs(diff))))
        runs = held_levels(diff)
        if len(runs):
            held = min(held, float(np.min(runs)))
    if not np.isfinite(held):
        raise MeasureError(f"no run of {RUN} equal bits at any output")
    return least, greatest, held


def lone_one(bits, gap=LONE_GAP):
    """Index of the first 1 with `gap` zeros on both sides."""
    bits = list(bits)
    for k in range(gap, len(bits) - gap):
        if bits[k] == 1 and not any(bits[k - gap:k]) and not any(bits[k + 1:k + 1 + gap]):
            return k
    raise MeasureError(f"no lone 1 with {gap} zeros either side")


def sent_words(t, traces, loads):
    """Words read from w0..w7 at each load time, at half the high level."""
    high = max(float(np.max(trace)) for trace in traces)
    if high < 0.5:
        raise MeasureError("no word bit ever goes high")
    result = []
    for time in loads:
        bits = [np.interp(time, t, trace) > 0.5 * high for trace in traces]
        result.append(sum(int(bit) << index for index, bit in enumerate(bits)))
    return result


def word_bits(words):
    return [(word >> bit) & 1 for word in words for bit in range(8)]


def handover_dips(t, diff, ends):
    """(settled level, dip) arrays, one entry per hand-over between equal bits.

    ends are the ends of successive bits of diff. Where two neighbouring ends
    have the same sign, the settled level is |diff| at the first end and the
    dip is how far diff falls from it towards zero before the second end.
    """
    t, diff = trace(t, diff, "diff")
    ends = vector(ends, "bit ends", least=2)
    if np.any(np.diff(ends) <= 0.0):
        raise MeasureError("bit ends are not increasing")
    within(ends, t, "bit ends")
    levels = np.interp(ends, t, diff)

    settled, dips = [], []
    for k in range(len(ends) - 1):
        first, second = levels[k], levels[k + 1]
        if first * second <= 0.0:
            continue
        sign = np.sign(first)
        inside = (t > ends[k]) & (t < ends[k + 1])
        low = min(sign * second, np.min(sign * diff[inside], initial=np.inf))
        settled.append(abs(first))
        dips.append(max(abs(first) - low, 0.0))
    return np.array(settled), np.array(dips)


def worst_dip(series):
    """(greatest dip in V, greatest dip in % of its settled level) over named outputs."""
    if not series:
        raise MeasureError("no outputs to judge")
    worst_v, worst_pct = -np.inf, -np.inf
    for name, (settled, dips) in series.items():
        if len(dips) < LEAST_HANDOVERS:
            raise MeasureError(f"{name}: {len(dips)} hand-overs between equal bits, "
                               f"needs {LEAST_HANDOVERS}")
        worst_v = max(worst_v, float(np.max(dips)))
        worst_pct = max(worst_pct, float(np.max(100.0 * dips / settled)))
    return worst_v, worst_pct


def stage_delay(t, before, after, t_from, longest=LONGEST_DELAY, shortest=0.0):
    """Median time from each zero crossing of before to the next of after in the same sense.

    Only crossings of after from shortest to longest behind the one of
    before are paired.
    """
    delays = []
    for rising in (True, False):
        starts = edges(t, before, 0.0, rising)
        ends = edges(t, after, 0.0, rising)
        for start in starts[starts > t_from]:
            following = ends[(ends >= start + shortest) & (ends < start + longest)]
            if len(following):
                delays.append(following[0] - start)
    if len(delays) < LEAST_HANDOVERS:
        raise MeasureError(f"only {len(delays)} crossings pair up within {longest:g} s")
    return float(np.median(delays))


def kick(t, outputs, supply, t_from):
    """Highest excursion of any output above its supply from t_from on.

    supply is one trace for every output, or a list with one for each.
    """
    keep = t >= t_from
    if not np.any(keep) or not outputs:
        raise MeasureError("no output samples to judge the kick")
    supplies = supply if isinstance(supply, list) else [supply] * len(outputs)
    if len(supplies) != len(outputs):
        raise MeasureError("kick needs one supply for each output")
    return max(float(np.max(output[keep] - rail[keep]))
               for output, rail in zip(outputs, supplies))


def overlap(t, cka, ckb, threshold, t_from):
    """Mean time for which both clocks of a core sit above threshold at a hand-over, s.

    At each hand-over one clock rises and the other falls. The overlap runs
    from the rising clock's crossing to the falling one's, and is negative
    where both sit below threshold for a moment.
    """
    times = []
    for rising, falling in ((cka, ckb), (ckb, cka)):
        if np.max(rising) < threshold or np.min(falling) > threshold:
            raise MeasureError(f"a clock does not cross {threshold:g} V")
        ups = edges(t, rising, threshold, True)
        downs = edges(t, falling, threshold, False)
        for up in ups[ups > t_from]:
            near = downs[np.abs(downs - up) < UI / 2]
            if len(near) == 1:
                times.append(near[0] - up)
    if len(times) < LEAST_HANDOVERS:
        raise MeasureError(f"only {len(times)} clock hand-overs at {threshold:g} V")
    return float(np.mean(times))


def mean_current(t, current, t_from):
    """Time average of current from t_from to the end of the wave, A."""
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no current samples to average")
    return float(np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def farthest(values, target):
    """The value farthest from target, the first on ties."""
    values = list(values)
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=lambda value: abs(value - target))


# ============================================================================
# One analysis
# ============================================================================

def measure_case(path, cores):
    names = wave_names()
    wave = read_wrdata(path, names)
    t = wave["t"]
    if t[-1] < STEADY + 20 * PERIOD:
        raise MeasureError(f"{path} ends at {t[-1]:g} s, too short")

    # Reset release where the bench facts put it
    released = edges(t, wave["rst"], 0.5 * np.max(wave["rst"]), False)
    if len(released) != 1 or abs(released[0] - RELEASE) > RELEASE_TOL:
        raise MeasureError(f"rst falls at {released} s, not once at {RELEASE:g} s")

    # Words as the serialiser loads them, on the falling edges of ck312
    loads = edges(t, wave["ck312"], 0.5 * np.max(wave["ck312"]), False)
    loads = loads[loads > WORD_START]
    changes = WORD_START + WORD_PERIOD * np.arange(len(WORDS) + 1)
    if len(loads) < 8:
        raise MeasureError(f"only {len(loads)} ck312 falling edges after the first word")
    if np.min(np.abs(loads[:, None] - changes[None, :])) < LOAD_MARGIN:
        raise MeasureError("a ck312 falling edge lies within "
                           f"{LOAD_MARGIN:g} s of a word change")
    driven = sent_words(t, [wave[f"w{bit}"] for bit in range(8)], loads)
    expected = (WORDS + [WORDS[-1]] * len(driven))[:len(driven)]
    if driven != expected:
        raise MeasureError(f"words loaded {driven} differ from the bench list")
    sent = word_bits(WORDS)

    # Clock edges and sample instants
    rises, falls = clock_edges(t, wave["ckp"], RELEASE)
    ends = {"rise": rises - EARLY, "fall": falls - EARLY}
    ends = {key: times[(times > STEADY) & (times < t[-1])] for key, times in ends.items()}

    # Swing and held level of every latch and selector output
    series = {}
    for core in cores:
        for latch, phase in LATCH_HOLD_END.items():
            p, n = wave[latch_name(core, latch, "p")], wave[latch_name(core, latch, "n")]
            series[f"{core}.l{latch}"] = levels(t, p, n, ends[phase])
    bit_ends = np.sort(np.concatenate([rises, falls])) - EARLY
    bit_ends = bit_ends[bit_ends < t[-1]]
    for core in cores:
        diff = levels(t, wave[f"{core}_p"], wave[f"{core}_n"], bit_ends)
        series[f"{core}.out"] = diff[bit_ends > STEADY]
    least, greatest, held = swing_figures(series)
    core_held = {core: swing_figures({name: diff for name, diff in series.items()
                                      if name.startswith(core + ".")})[2]
                 for core in cores}

    # Bit streams from the release on
    first = bit_ends[bit_ends > RELEASE][0]
    count = int(np.sum(bit_ends >= first))
    streams = {}
    for core in cores:
        diff = wave[f"{core}_p"] - wave[f"{core}_n"]
        streams[core] = sample(t, diff, first, UI, count)

    # Errors after the latency, and each core's lone 1 where its latency puts it
    errors = 0
    lags = {}
    for core in cores:
        lags[core], wrong, _ = align(streams[core], sent, MAX_LAG)
        errors += wrong
    lone = {core: lone_one(streams[core]) for core in cores}
    for core in cores:
        if lone[core] - lags[core] != lone_one(sent):
            raise MeasureError(f"the {core} core's lone 1 is not where its latency puts it")

    # Dips at hand-overs between equal bits, at the MUX and pre-driver outputs
    handovers = bit_ends[bit_ends > STEADY]
    mux_dips, pre_dips = {}, {}
    for core in cores:
        diff = wave[f"{core}_p"] - wave[f"{core}_n"]
        pre = wave[f"d{core}_p"] - wave[f"d{core}_n"]
        mux_dips[core] = handover_dips(t, diff, handovers)
        shifted = handovers + stage_delay(t, diff, pre, STEADY)
        pre_dips[core] = handover_dips(t, pre, shifted[shifted < t[-1]])
    dip_v, dip_pct = worst_dip(mux_dips)
    pre_dip_v, pre_dip_pct = worst_dip(pre_dips)

    # Latch and selector outputs above their own supply
    outputs, supplies = [], []
    for core in cores:
        nodes = [latch_name(core, latch, side) for latch in range(1, 6) for side in "pn"]
        nodes += [f"{core}_{side}" for side in "pn"]
        outputs += [wave[node] for node in nodes]
        supplies += [wave[SUPPLY[core]]] * len(nodes)
    kick_v = kick(t, outputs, supplies, STEADY)

    result = {
        "swing_min_v": least,
        "swing_max_v": greatest,
        "held_min_v": held,
        "errors": errors,
        "post_offset_bits": lone["post"] - lone["main"],
        "latency_bits": lags["main"],
        "handover_dip_v": dip_v,
        "handover_dip_pct": dip_pct,
        "pre_dip_v": pre_dip_v,
        "pre_dip_pct": pre_dip_pct,
        "kick_v": kick_v,
    }

    # Per core: clock overlap, held level and dip
    for core in cores:
        cka, ckb = wave[clock_name(core, "a")], wave[clock_name(core, "b")]
        supply = float(np.median(wave[SUPPLY[core]]))
        result[f"{core}_overlap_mid_ps"] = 1e12 * overlap(t, cka, ckb, supply / 2, STEADY)
        result[f"{core}_overlap_09_ps"] = 1e12 * overlap(t, cka, ckb, DRIVER_ON, STEADY)
        result[f"{core}_held_v"] = core_held[core]
        settled, dips = mux_dips[core]
        result[f"{core}_mux_dip_pct"] = float(np.max(100.0 * dips / settled))

    # The pre core one bit ahead of main, and how far ahead in time
    if "pre" in cores:
        offset = lone["main"] - lone["pre"]
        main = wave["main_p"] - wave["main_n"]
        pre = wave["pre_p"] - wave["pre_n"]
        result["pre_offset_bits"] = offset
        result["pre_lead_ps"] = 1e12 * stage_delay(t, pre, main, STEADY,
                                                   longest=(offset + 0.5) * UI,
                                                   shortest=(offset - 0.5) * UI)

    # Gated cores: clocks held low
    for core in CORES:
        if core not in cores:
            keep = t >= STEADY
            peak = max(float(np.max(wave[clock_name(core, phase)][keep])) for phase in "ab")
            result[f"{core}_clock_peak_v"] = peak

    result["ipre_a"] = mean_current(t, wave["ipre"], STEADY)
    return result


# ============================================================================
# Both analyses
# ============================================================================

# Figures of the locked rows, each the worse of the two analyses
WORST_LOW  = ("swing_min_v", "held_min_v")
WORST_HIGH = ("swing_max_v", "handover_dip_v", "handover_dip_pct", "pre_dip_v",
              "pre_dip_pct", "kick_v")
EXACT      = {"post_offset_bits": 1}


def combine(cases):
    """Row figures over both analyses, then each analysis's own figures."""
    high, low = cases["high"], cases["low"]
    result = {}
    for name in WORST_LOW:
        result[name] = min(high[name], low[name])
    for name in WORST_HIGH:
        result[name] = max(high[name], low[name])
    result["errors"] = high["errors"] + low["errors"]
    for name, target in EXACT.items():
        result[name] = farthest([high[name], low[name]], target)
    result["pre_offset_bits"] = high["pre_offset_bits"]

    # The gated pre core's supply current against its running current
    if high["ipre_a"] < LEAST_ON_CURRENT:
        raise MeasureError(f"the pre core draws {high['ipre_a']:g} A with en_pre high")
    result["pre_off_current_pct"] = 100.0 * low["ipre_a"] / high["ipre_a"]

    for case, values in cases.items():
        for name, value in values.items():
            result[f"{case}_{name}"] = value
    return result


def measure(folder):
    folder = Path(folder)
    cases = {case: measure_case(folder / wave, cores) for case, (wave, cores) in CASES.items()}
    return combine(cases)


# ============================================================================
# Main
# ============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = measure(folder)
        for name, value in results.items():
            figures.emit(name, value)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"mux_post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
