#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_wake_post.py    driver wake-up from en_drv and margin to ready
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, figures, wave  # noqa: E402
from txmeas.errors import positive, real, trace  # noqa: E402

NAMES = ["en_drv", "vdd", "i_drv", "i_far", "i_pre"]
RUNS = {"pre0": "wake_pre0.txt", "pre7": "wake_pre7.txt"}
TOLERANCE    = 0.02       # current against its final mean
TAIL         = 40e-9      # s, the final mean is taken over this end of the run
CLK_WORD     = 6.4e-9     # s, 156.25 MHz
READY_CYCLES = 16         # tx_sequencer's DRV_SETTLE, clk_word cycles from en_drv to ready
READY_WAIT   = READY_CYCLES * CLK_WORD


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def rise_time(t, v, threshold):
    """First time v rises through threshold, interpolated between samples."""
    t, v = trace(t, v)
    threshold = real(threshold, "threshold")
    above = v > threshold
    if above[0]:
        raise MeasureError(f"the signal starts above {threshold:.3g} V")
    rising = np.flatnonzero(above[1:] & ~above[:-1])
    if rising.size == 0:
        raise MeasureError(f"the signal never rises through {threshold:.3g} V")
    k = int(rising[0])
    return float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def final_mean(t, i, tail=TAIL):
    """Mean of i over the last tail seconds, by the trapezoid rule."""
    t, i = trace(t, i, "current")
    tail = positive(tail, "tail")
    if t[-1] - t[0] <= tail:
        raise MeasureError(f"the run spans {(t[-1] - t[0]) * 1e9:.1f} ns, not more than the tail")
    grid = np.concatenate(([t[-1] - tail], t[t > t[-1] - tail]))
    values = np.interp(grid, t, i)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / tail)


def settle_time(t, i, t_from, tolerance=TOLERANCE, tail=TAIL):
    """Time from which i stays within tolerance (relative) of its final mean.

    The current at t_from must lie outside that band, or nothing woke up.
    The time must fall before the tail over which the final mean is taken.
    """
    t, i = trace(t, i, "current")
    t_from = real(t_from, "t_from")
    tolerance = positive(tolerance, "tolerance")
    final = final_mean(t, i, tail)
    if final <= 0.0:
        raise MeasureError(f"the final current is {final * 1e3:.4g} mA, not positive")
    if not t[0] <= t_from < t[-1] - tail:
        raise MeasureError("t_from lies outside the run ahead of the tail")

    error = np.abs(i / final - 1.0)
    start = int(np.searchsorted(t, t_from))
    outside = np.flatnonzero(error[start:] > tolerance) + start
    if outside.size == 0 or outside[0] != start:
        raise MeasureError("the current is already within the band when en_drv rises")
    k = int(outside[-1])
    if k + 1 >= t.size:
        raise MeasureError("the current leaves the band at the end of the run")

    # interpolated return into the band
    crossing = t[k] + (error[k] - tolerance) * (t[k + 1] - t[k]) / (error[k] - error[k + 1])
    if crossing > t[-1] - tail:
        raise MeasureError("the current settles inside the tail, so its final value is not known")
    return float(crossing), final


def wake_up(data):
    """Settle times after en_drv's rise and final currents of driver and pre-drivers."""
    t = data["t"]
    vdd = positive(float(np.median(data["vdd"])), "vdd")
    if np.ptp(data["vdd"]) > 1e-6 * vdd:
        raise MeasureError("the supply column is not constant")
    enable = rise_time(t, data["en_drv"], vdd / 2)
    currents = {"driver": -(data["i_drv"] + data["i_far"]), "predriver": -data["i_pre"]}
    result = {}
    for part, current in currents.items():
        settled, final = settle_time(t, current, enable)
        result[part] = (settled - enable, final)
    return result


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def measure(folder):
    folder = Path(folder)
    results = {}
    times = []
    for run, name in RUNS.items():
        for part, (wake, final) in wake_up(wave.read_wrdata(folder / name, NAMES)).items():
            results[f"{run}_{part}_ns"] = wake * 1e9
            results[f"{run}_{part}_ma"] = final * 1e3
            times.append(wake)

    # The worse of both pre codes and both current paths is judged
    wake = max(times)
    results["wake_ns"] = wake * 1e9
    results["ready_wait_ns"] = READY_WAIT * 1e9
    results["margin_ns"] = (READY_WAIT - wake) * 1e9
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        for name, value in measure(folder).items():
            figures.emit(name, value)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"driver_wake_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
