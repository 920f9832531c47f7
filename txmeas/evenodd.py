# ----------------------------------------------------------------------------
# evenodd.py    even/odd UI-width difference of a half-rate pattern
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, integer, positive, real, trace

# A UI outside this band of its nominal width means a missing or extra
# crossing, so the pattern is not the 1010 that the measurement assumes.
UI_BAND = (0.6, 1.4)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(t, v, level=0.0):
    """Times and directions (+1 rising, -1 falling) where v crosses level."""
    t, v = trace(t, v)
    level = real(level, "level")
    above = v > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index] - level, v[index + 1] - level
    times = t0 - v0 * (t1 - t0) / (v1 - v0)
    return times, np.where(above[index + 1], 1, -1)


def _window(times, direction, start, end):
    keep = (times >= start) & (times <= end)
    return times[keep], direction[keep]


# ----------------------------------------------------------------------------
# Differential pattern
# ----------------------------------------------------------------------------

def pattern_even_odd(t, v, ui, start, end, even_high=True, least_cycles=4):
    """Even/odd UI-width difference of a 1010 pattern over [start, end].

    The UIs between successive zero crossings of v inside the window are
    taken in whole cycles (one high and one low UI each). With even_high the
    high UIs are the even ones. Returns the difference (even less odd, in s)
    and the cycle count.
    """
    ui = positive(ui, "ui")
    start, end = real(start, "start"), real(end, "end")
    least_cycles = integer(least_cycles, "least_cycles", least=1)
    if not end > start:
        raise MeasureError(f"window {start:.6g}..{end:.6g} is empty")
    times, direction = crossings(t, v)
    times, direction = _window(times, direction, start, end)

    widths = np.diff(times)
    if widths.size and (widths.min() < UI_BAND[0] * ui or widths.max() > UI_BAND[1] * ui):
        raise MeasureError(
            f"UI widths {widths.min() * 1e12:.1f}..{widths.max() * 1e12:.1f} ps are not a "
            f"1010 pattern at {ui * 1e12:.1f} ps a UI")
    high = widths[direction[:-1] > 0]
    low = widths[direction[:-1] < 0]
    cycles = min(high.size, low.size)
    if cycles < least_cycles:
        raise MeasureError(f"{cycles} whole cycles in the window, needs {least_cycles}")

    even, odd = (high, low) if even_high else (low, high)
    return float(np.mean(even[:cycles]) - np.mean(odd[:cycles])), cycles


def pattern_start(t, v, ui, before):
    """First crossing of the unbroken pattern that runs up to before, in s.

    The pattern starts where the last interval outside the UI band ends, so
    an idle line ahead of the data is skipped. With no such interval it
    starts at the first crossing.
    """
    ui = positive(ui, "ui")
    before = real(before, "before")
    times, _ = crossings(t, v)
    times = times[times <= before]
    if times.size < 2:
        raise MeasureError(f"{times.size} crossings before {before:.6g} s, no pattern")
    widths = np.diff(times)
    broken = np.nonzero((widths < UI_BAND[0] * ui) | (widths > UI_BAND[1] * ui))[0]
    return float(times[broken[-1] + 1] if broken.size else times[0])


# ----------------------------------------------------------------------------
# Clock pair at the detector tap
# ----------------------------------------------------------------------------

def clock_high_low(t, v, threshold, start, end, least_cycles=4):
    """Mean high time less mean low time of a CMOS clock, whole periods."""
    times, direction = crossings(t, v, threshold)
    times, direction = _window(times, direction, real(start, "start"), real(end, "end"))
    if times.size and direction[0] < 0:
        times, direction = times[1:], direction[1:]
    cycles = (times.size - 1) // 2
    if cycles < least_cycles:
        raise MeasureError(f"{cycles} whole clock periods in the window, needs {least_cycles}")
    edges = times[:2 * cycles + 1]
    if np.any(direction[:2 * cycles + 1] != np.resize([1, -1], 2 * cycles + 1)):
        raise MeasureError("clock edges do not alternate")
    high = edges[1::2] - edges[0:-1:2]
    low = edges[2::2] - edges[1::2]
    return float(np.mean(high) - np.mean(low))


def tap_even_odd(t, ckp, ckn, vdd, start, end, least_cycles=4):
    """Differential and common even/odd difference of ckp and ckn, in s.

    The detector compares the averages of ckp and ckn, so it sees only the
    differential part. The common part, where both clocks are high (or low)
    too long, passes it unseen.
    """
    threshold = positive(vdd, "vdd") / 2
    p = clock_high_low(t, ckp, threshold, start, end, least_cycles)
    n = clock_high_low(t, ckn, threshold, start, end, least_cycles)
    return {"tap": (p - n) / 2, "common": (p + n) / 2}
