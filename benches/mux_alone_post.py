#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mux_alone_post.py    least latch swing of the MUX alone
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import cpu  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402
from txmeas.figures import post_main  # noqa: E402
from txmeas.wave import read_wrdata  # noqa: E402

# ============================================================================
# Bench facts
# ============================================================================

WAVE   = "mux_alone_wave.txt"
PERIOD = 800e-12
STEADY = 10e-9             # vsrc has recovered from the start of the clock
EARLY  = 20e-12            # sample before the ckp edge, inside the cell's clock delay
RUN    = 4                 # least run of equal decisions that each output must show

# Latches 1, 3 and 5 hold while ckp is low and latches 2 and 4 while it is
# high, so each is sampled at the end of its hold phase. The selector's bit
# ends at every ckp edge.
CORES = ("main", "post", "pre")
STAGES = {"1": ("rise",), "2": ("fall",), "3": ("rise",), "4": ("fall",), "5": ("rise",),
          "out": ("rise", "fall")}


def wave_names():
    return ["ckp"] + [f"{core}{stage}" for core in CORES for stage in STAGES]


# ============================================================================
# Measurements
# ============================================================================

def crossings(t, v, threshold, rising):
    """Linear-interpolated times where v crosses threshold in one direction."""
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_edges(t, ckp):
    """Rising and falling ckp edges, checked against the clock period."""
    if np.max(ckp) - np.min(ckp) < 0.5:
        raise MeasureError("ckp does not toggle")
    threshold = 0.5 * (np.max(ckp) + np.min(ckp))
    edges = {}
    for name, rising in (("rise", True), ("fall", False)):
        times = crossings(t, ckp, threshold, rising)
        if len(times) < 8:
            raise MeasureError(f"only {len(times)} {name} edges of ckp")
        if np.max(np.abs(np.diff(times) - PERIOD)) > 0.05 * PERIOD:
            raise MeasureError(f"{name} edges of ckp are not {PERIOD:g} s apart")
        edges[name] = times
    return edges


def sample_times(edges, phases, t_end):
    """Ends of the hold phases after STEADY, inside the waveform."""
    times = np.sort(np.concatenate([edges[phase] for phase in phases])) - EARLY
    return times[(times > STEADY) & (times < t_end)]


def longest_run(levels):
    longest = count = 1
    for previous, level in zip(levels[:-1], levels[1:]):
        count = count + 1 if (level > 0) == (previous > 0) else 1
        longest = max(longest, count)
    return longest


def side_swing(name, levels):
    """The smaller of the high and the low side's least magnitude."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 2 * RUN or not np.all(np.isfinite(levels)):
        raise MeasureError(f"{name}: too few or bad samples")
    high, low = levels[levels > 0], -levels[levels < 0]
    if len(high) == 0 or len(low) == 0:
        raise MeasureError(f"{name} holds only one level")
    if longest_run(levels) < RUN:
        raise MeasureError(f"{name} shows no run of {RUN} equal bits")
    return min(float(np.min(high)), float(np.min(low)))


def measure(path):
    wave = read_wrdata(path, wave_names())
    t = wave["t"]
    if t[-1] < STEADY + 10 * PERIOD:
        raise MeasureError(f"{path} ends at {t[-1]:g} s, too short")
    edges = clock_edges(t, wave["ckp"])

    swing = {}
    for core in CORES:
        least = np.inf
        for stage, phases in STAGES.items():
            times = sample_times(edges, phases, t[-1])
            levels = np.interp(times, t, wave[f"{core}{stage}"])
            least = min(least, side_swing(f"{core}{stage}", levels))
        swing[core] = least

    return {
        "swing_min_v": min(swing.values()),
        "swing_min_main_v": swing["main"],
        "swing_min_post_v": swing["post"],
        "swing_min_pre_v": swing["pre"],
    }


# ============================================================================
# Main
# ============================================================================

def measure_run(path):
    """The swings of the wave at path, and the CPU seconds of its ngspice run."""
    seconds = cpu.ngspice_seconds(Path(path).parent / cpu.NGSPICE_FILE)
    return {**measure(path), "cpu_s": seconds}


if __name__ == "__main__":
    sys.exit(post_main("mux_alone_post", measure_run, WAVE))
