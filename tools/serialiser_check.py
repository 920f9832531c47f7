#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# serialiser_check.py    bit order, timing and current of the serialiser
# ----------------------------------------------------------------------------
"""Check the waveforms written by the serialiser testbenches.

Usage: tools/serialiser_check.py DATAFILE              (serialiser_tb.sp)
       tools/serialiser_check.py --window DATAFILE     (serialiser_window_tb.sp)
       tools/serialiser_check.py --reset DATAFILE...   (serialiser_reset_tb.sp)

Prints one `name = value` line per figure and exits non-zero when a bit, a
word, a level or a measurement is wrong or missing.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from serialiser_words import LONG_PS, bench_words, window_plan  # noqa: E402

# stream: (core, bit parity, ckp cycles behind cs)
STREAMS  = {"mf": ("main", 0, 1), "ms": ("main", 1, 1),
            "pf": ("post", 1, 2), "ps": ("post", 0, 1),
            "cf": ("pre",  1, 1), "cs": ("pre",  0, 0)}
CORES    = {"pre": ("cf", "cs"), "main": ("mf", "ms"), "post": ("pf", "ps")}
LAST_LAG = max(lag for _, _, lag in STREAMS.values())
PAIRS    = tuple((name, name + "b") for name in STREAMS)
RANK     = ("e0", "e0b", "e0d", "e0db", "o0", "o0b", "o0d", "o0db")
COLUMNS  = (["time", "v(vdd)", "v(ckp)", "v(ckn)", "v(rst)", "v(ck312)"]
            + [f"v({name})" for pair in PAIRS for name in pair]
            + [f"v(w{bit})" for bit in range(8)]
            + [f"v(xdut.{name})" for name in RANK]
            + ["i(vdd)", "i(vckp)", "i(vckn)"])
RESET_COLUMNS = ["time", "v(vdd)", "v(ckp)", "v(rst)", "v(ck312)"]

LOAD_EDGES   = 3      # ckp edges from the one that drops ck312 to the first bit on cs
SAMPLE_PHASE = 0.55   # output sample point, fraction of a ckp period after the edge
FLUSH_EDGES  = 5      # ckp edges from the start until the streams hold the cleared word
MAX_SHIFT    = 3      # bits tried either way for the core relations
PAIR_WINDOW  = 100e-12
HIGH, LOW    = 0.8, 0.2
LEAST_PHASE  = 1.4e-9   # shortest ck312 high or low time after the release
EDGE_GUARD   = 150e-12  # ck312 edge time left out of the level check

# A release inside the setup window of the reset synchroniser legitimately
# starts ck312 one ckp edge later, so the start edges may span two edges.
START_SPREAD = 1        # ckp edges between the earliest and latest ck312 start


class CheckError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def load(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path} holds no waveform")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CheckError(f"{path}: unreadable number ({error})")
    if table.ndim != 2 or table.shape[1] != len(names):
        raise CheckError(f"{path}: ragged table")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: non-finite value")
    data = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data["time"]) <= 0):
        raise CheckError(f"{path}: time is not increasing")
    return data


# ============================================================================
# Waveform helpers
# ============================================================================

def crossings(time, wave, level, direction):
    """Interpolated times where wave crosses level; direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_and_release(data, least_edges):
    """Supply, half level, ckp rising edges, clock period and the reset release."""
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    if not 1.0 < vdd < 1.4:
        raise CheckError(f"supply {vdd:.3f} V is not a corner supply")
    half = vdd / 2
    edges = crossings(time, data["v(ckp)"], half, +1)
    if len(edges) < least_edges:
        raise CheckError(f"fewer than {least_edges} ckp rising edges")
    period = float(np.median(np.diff(edges)))
    releases = crossings(time, data["v(rst)"], half, -1)
    if len(releases) != 1:
        raise CheckError(f"expected one reset release, found {len(releases)}")
    return vdd, half, edges, period, releases[0]


def last_before(edges, t):
    position = np.searchsorted(edges, t) - 1
    if position < 0:
        raise CheckError(f"no ckp edge before {t * 1e9:.3f} ns")
    return position


def level(data, name, t, vdd):
    value = float(np.interp(t, data["time"], data[name]))
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    raise CheckError(f"{name} at {value:.3f} V at {t * 1e9:.3f} ns, neither high nor low")


def stream_samples(data, times, vdd):
    """Levels of every stream at the given times, each checked against its complement."""
    samples = {}
    for true, complement in PAIRS:
        levels = np.array([level(data, f"v({true})", t, vdd) for t in times], dtype=int)
        opposite = np.array([level(data, f"v({complement})", t, vdd) for t in times], dtype=int)
        clash = np.nonzero(levels == opposite)[0]
        if len(clash):
            raise CheckError(f"{complement} equals {true} at {times[clash[0]] * 1e9:.3f} ns")
        samples[true] = levels
    return samples


def bit_shift(leading, lagging):
    """The one shift d with lagging[n] == leading[n - d] over the overlap."""
    matches = []
    for shift in range(-MAX_SHIFT, MAX_SHIFT + 1):
        if shift >= 0:
            a, b = leading[:len(leading) - shift], lagging[shift:]
        else:
            a, b = leading[-shift:], lagging[:len(lagging) + shift]
        if len(a) > 2 * MAX_SHIFT and np.array_equal(a, b):
            matches.append(shift)
    if len(matches) != 1:
        raise CheckError(f"core streams match at shifts {matches}, not at exactly one")
    return matches[0]


def output_spread(data, edges, half, release):
    """Largest spread of the output crossings that follow one ckp edge."""
    times = [[] for _ in edges]
    for true, complement in PAIRS:
        for name in (true, complement):
            for t in crossings(data["time"], data[f"v({name})"], half, 0):
                if t > release:
                    times[last_before(edges, t)].append(t)
    spreads = [max(group) - min(group) for group in times if len(group) > 1]
    if not spreads:
        raise CheckError("no ckp edge moves two outputs")
    return max(spreads)


# ============================================================================
# Analysis
# ============================================================================

def analyse(data, words=None):
    words = bench_words() if words is None else list(words)
    time = data["time"]
    vdd, half, edges, period, release = clock_and_release(data, 8)
    figures = {}

    # ck312 phase after the release
    rises = crossings(time, data["v(ck312)"], half, +1)
    falls = crossings(time, data["v(ck312)"], half, -1)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) == 0 or len(falls) == 0:
        raise CheckError("ck312 does not run after the reset release")
    launch = last_before(edges, rises[0])
    figures["ck312_first_edge"] = int(np.sum((edges > release) & (edges <= edges[launch])))
    figures["ck312_delay_ps"] = (rises[0] - edges[launch]) * 1e12
    figures["ck312_fall_delay_ps"] = (falls[0] - edges[last_before(edges, falls[0])]) * 1e12
    if len(rises) > 1 and np.any(np.abs(np.diff(rises) - 4 * period) > 0.05 * period):
        raise CheckError("ck312 is not ckp divided by four")

    # words at the falling edges of ck312
    changes = np.sort(np.concatenate([crossings(time, data[f"v(w{bit})"], half, 0) for bit in range(8)]))
    captured, setups, holds = [], [], []
    for fall in falls:
        captured.append(sum(level(data, f"v(w{bit})", fall, vdd) << bit for bit in range(8)))
        before, after = changes[changes < fall], changes[changes > fall]
        if len(before):
            setups.append(fall - before[-1])
        if len(after):
            holds.append(after[0] - fall)
    if captured[:len(words)] != words[:len(captured)]:
        raise CheckError("words at the ck312 falling edges differ from the bench words")
    if not setups or not holds:
        raise CheckError("no word change around a ck312 falling edge")
    figures["word_setup_ps"] = min(setups) * 1e12
    figures["word_hold_ps"] = min(holds) * 1e12

    # every stream against the words sent
    last = len(edges) - 1
    while edges[last] + SAMPLE_PHASE * period > time[-1]:
        last -= 1
    first_load = last_before(edges, falls[0]) + LOAD_EDGES
    samples = stream_samples(data, edges[FLUSH_EDGES:last + 1] + SAMPLE_PHASE * period, vdd)
    checked = 0
    for index, (word, fall) in enumerate(zip(captured, falls)):
        load_edge = last_before(edges, fall) + LOAD_EDGES
        if load_edge != first_load + 4 * index:
            raise CheckError(f"word 0x{word:02x} loads on ckp edge {load_edge}, not {first_load + 4 * index}")
        if load_edge + 3 + LAST_LAG > last:
            break
        for name, (_, parity, lag) in STREAMS.items():
            for cycle in range(4):
                edge = load_edge + cycle + lag
                if samples[name][edge - FLUSH_EDGES] != (word >> (2 * cycle + parity)) & 1:
                    sample = edges[edge] + SAMPLE_PHASE * period
                    raise CheckError(f"{name} wrong in cycle {cycle} of word 0x{word:02x} at {sample * 1e9:.3f} ns")
        checked += 1
    if checked < len(words):
        raise CheckError(f"only {checked} of {len(words)} words reached the outputs")
    figures["words_checked"] = checked

    # cleared word from the flush to each stream's first bit
    zero_cycles = []
    for name, (_, _, lag) in STREAMS.items():
        before = samples[name][:first_load + lag - FLUSH_EDGES]
        if len(before) == 0:
            raise CheckError(f"{name} has no cycle before the first word")
        if np.any(before):
            raise CheckError(f"{name} is not zero before the first word")
        zero_cycles.append(len(before))
    figures["zero_cycles"] = min(zero_cycles)

    # one-bit relations between the cores
    end = first_load + 4 * checked - FLUSH_EDGES
    serial = {core: np.ravel(np.column_stack([samples[first][:end], samples[second][:end]]))
              for core, (first, second) in CORES.items()}
    figures["pre_lead_bits"] = bit_shift(serial["pre"], serial["main"])
    figures["post_lag_bits"] = bit_shift(serial["main"], serial["post"])
    for name in ("pre_lead_bits", "post_lag_bits"):
        if figures[name] != 1:
            raise CheckError(f"{name} is {figures[name]}, not 1")

    # clock-to-output and pair skew
    delays, skews = [], []
    for true, complement in PAIRS:
        for direction in (+1, -1):
            moves = crossings(time, data[f"v({true})"], half, direction)
            opposite = crossings(time, data[f"v({complement})"], half, -direction)
            moves = moves[moves > release]
            for t in moves:
                delays.append(t - edges[last_before(edges, t)])
                if len(opposite) == 0:
                    raise CheckError(f"{complement} never moves")
                nearest = opposite[np.argmin(np.abs(opposite - t))]
                if abs(nearest - t) > PAIR_WINDOW:
                    raise CheckError(f"{complement} does not follow {true} at {t * 1e9:.3f} ns")
                skews.append(nearest - t)
    if not delays:
        raise CheckError("outputs never move")
    if max(delays) > 0.5 * period:
        raise CheckError("an output moves later than half a cycle after ckp")
    figures["clk_to_out_min_ps"] = min(delays) * 1e12
    figures["clk_to_out_max_ps"] = max(delays) * 1e12
    figures["pair_skew_max_ps"] = max(abs(s) for s in skews) * 1e12
    figures["out_spread_max_ps"] = output_spread(data, edges, half, release) * 1e12

    # data at the output flop inputs against ckp
    setups, holds = [], []
    for name in RANK:
        moves = crossings(time, data[f"v(xdut.{name})"], half, 0)
        moves = moves[(moves > edges[FLUSH_EDGES]) & (moves < edges[-1])]
        if len(moves) == 0:
            raise CheckError(f"{name} never moves")
        following = np.searchsorted(edges, moves)
        setups += list(edges[following] - moves)
        holds += list(moves - edges[following - 1])
    figures["rank_setup_min_ps"] = min(setups) * 1e12
    figures["rank_hold_min_ps"] = min(holds) * 1e12

    # supply current over whole ck312 periods carrying words
    start, stop = falls[1], falls[-1]
    window = (time >= start) & (time <= stop)
    if np.sum(window) < 10:
        raise CheckError("too few points for the supply current")
    charge = np.trapezoid(-data["i(vdd)"][window], time[window])
    figures["supply_ma"] = charge / (time[window][-1] - time[window][0]) * 1e3

    # clock pin charge per edge
    for pin, direction in (("ckp", +1), ("ckn", -1)):
        moves = crossings(time, data["v(ckp)"], half, direction)
        moves = moves[(moves > start) & (moves < stop - period)]
        charges = []
        for t in moves:
            span = (time >= t - 0.25 * period) & (time <= t + 0.25 * period)
            charges.append(np.trapezoid(-data[f"i(v{pin})"][span], time[span]))
        if not charges:
            raise CheckError(f"no {pin} edge inside the current window")
        figures[f"{pin}_pin_ff"] = abs(float(np.mean(charges))) / vdd * 1e15

    return figures


def clock_frame(data):
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    edges = crossings(time, data["v(ckp)"], vdd / 2, +1)
    releases = crossings(time, data["v(rst)"], vdd / 2, -1)
    if len(edges) < 8 or len(releases) != 1:
        raise CheckError("no running clock or no single reset release")
    falls = crossings(time, data["v(ck312)"], vdd / 2, -1)
    return vdd, edges, float(np.median(np.diff(edges))), falls[falls > releases[0]]


def analyse_window(data, plan=None):
    """Smallest setup and hold at the ck312 falling edge that still load the word."""
    plan = window_plan() if plan is None else list(plan)
    vdd, edges, period, falls = clock_frame(data)
    if len(falls) < len(plan):
        raise CheckError(f"{len(falls)} ck312 falling edges for {len(plan)} words")
    changes = np.sort(np.concatenate([crossings(data["time"], data[f"v(w{bit})"], vdd / 2, 0)
                                      for bit in range(8)]))
    if len(changes) == 0:
        raise CheckError("the words never change")
    sweeps = {}
    for (word, background, setup, hold), fall in zip(plan, falls):
        load_edge = last_before(edges, fall) + LOAD_EDGES
        final = load_edge + 3 + LAST_LAG
        if final >= len(edges) or edges[final] + SAMPLE_PHASE * period > data["time"][-1]:
            raise CheckError("the run ends before the last word leaves")
        loaded = {}
        for name, (core, parity, lag) in STREAMS.items():
            for cycle in range(4):
                sample = edges[load_edge + cycle + lag] + SAMPLE_PHASE * period
                if np.interp(sample, data["time"], data[f"v({name})"]) > vdd / 2:
                    loaded[core] = loaded.get(core, 0) | 1 << (2 * cycle + parity)
                else:
                    loaded.setdefault(core, 0)
        if len(set(loaded.values())) != 1:
            raise CheckError(f"the cores disagree on the word after the ck312 fall at {fall * 1e9:.3f} ns")
        got = loaded["main"]
        for kind, planned in (("setup", setup), ("hold", hold)):
            if planned != LONG_PS:
                target = fall - planned * 1e-12 if kind == "setup" else fall + planned * 1e-12
                edge = changes[np.argmin(np.abs(changes - target))]
                actual = fall - edge if kind == "setup" else edge - fall
                sweeps.setdefault((kind, background), []).append((actual, got == word))

    # rising and falling data are judged apart, and the worse one is kept
    figures = {}
    for kind in ("setup", "hold"):
        needs, fails = [], 0
        for (swept, background), points in sweeps.items():
            if swept != kind:
                continue
            passing = [offset for offset, ok in points if ok]
            failing = [offset for offset, ok in points if not ok]
            if not passing:
                raise CheckError(f"no word loads at any {kind} tried on background 0x{background:02x}")
            if failing and max(failing) > min(passing):
                raise CheckError(f"{kind} sweep passes and fails out of order")
            needs.append(min(passing))
            fails += len(failing)
        if not needs:
            raise CheckError(f"no {kind} sweep in the plan")
        figures[f"word_{kind}_need_ps"] = max(needs) * 1e12
        figures[f"word_{kind}_fails"] = fails
    return figures


# ============================================================================
# Reset release
# ============================================================================

def analyse_reset(data):
    """ckp edge of the first ck312 rise after the release, and its shortest phases."""
    time = data["time"]
    vdd, half, edges, period, release = clock_and_release(data, 4)
    figures = {"release_ns": release * 1e9}

    # ck312 held low in reset
    held = (time > edges[0]) & (time < release)
    if np.any(data["v(ck312)"][held] > LOW * vdd):
        raise CheckError("ck312 leaves the low level while rst is high")

    # first rise and the ckp edge that launches it
    ck312 = data["v(ck312)"]
    rises = crossings(time, ck312, half, +1)
    falls = crossings(time, ck312, half, -1)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) == 0:
        raise CheckError("ck312 does not rise after the reset release")
    launch = last_before(edges, rises[0])
    figures["first_edge"] = int(np.sum((edges > release) & (edges <= edges[launch])))
    figures["delay_ps"] = (rises[0] - edges[launch]) * 1e12

    # high and low times from the first rise on
    moves = np.sort(np.concatenate([rises, falls]))
    if len(moves) < 3:
        raise CheckError("the run ends before one whole ck312 high and low time")
    spans = np.diff(moves)
    figures["least_high_ps"] = float(np.min(spans[0::2])) * 1e12
    figures["least_low_ps"] = float(np.min(spans[1::2])) * 1e12

    # pulses that never reach half the supply, away from the edges
    glitches = 0
    bounds = np.concatenate([[release], moves, [time[-1]]])
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (time > start + EDGE_GUARD) & (time < stop - EDGE_GUARD)
        if not np.any(inside):
            continue
        if index % 2 == 0 and np.max(ck312[inside]) > LOW * vdd:
            glitches += 1
        if index % 2 == 1 and np.min(ck312[inside]) < HIGH * vdd:
            glitches += 1
    figures["glitches"] = glitches
    return figures


def summarise_reset(cases):
    """Every release must start ck312 within one ckp edge of the earliest, with no short phase."""
    if not cases:
        raise CheckError("no reset case")
    edges = sorted({case["first_edge"] for case in cases})
    summary = {"reset_cases": len(cases),
               "reset_first_edge": edges[0],
               "reset_last_edge": edges[-1],
               "reset_least_high_ps": min(case["least_high_ps"] for case in cases),
               "reset_least_low_ps": min(case["least_low_ps"] for case in cases),
               "reset_glitches": sum(case["glitches"] for case in cases)}
    problems = []
    if edges[-1] - edges[0] > START_SPREAD:
        problems.append(f"ck312 starts on ckp edges {edges} after the release, more than one edge apart")
    if min(summary["reset_least_high_ps"], summary["reset_least_low_ps"]) < LEAST_PHASE * 1e12:
        problems.append("ck312 has a high or low time under 1.4 ns after the release")
    if summary["reset_glitches"]:
        problems.append("ck312 has a runt pulse after the release")
    return summary, problems


# ============================================================================
# Command line
# ============================================================================

def show(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def main_reset(paths):
    try:
        cases = [analyse_reset(load(path, RESET_COLUMNS)) for path in paths]
        summary, problems = summarise_reset(cases)
    except CheckError as error:
        print(f"serialiser_check: {error}", file=sys.stderr)
        return 1
    for path, case in zip(paths, cases):
        show(case, f"{Path(path).parent.name}.")
    show(summary)
    for problem in problems:
        print(f"serialiser_check: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv):
    if len(argv) > 2 and argv[1] == "--reset":
        return main_reset(argv[2:])
    window = len(argv) == 3 and argv[1] == "--window"
    if len(argv) != 2 and not window:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = analyse_window(load(argv[2])) if window else analyse(load(argv[1]))
    except CheckError as error:
        print(f"serialiser_check: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
