# ----------------------------------------------------------------------------
# test_txmeas_deemph.py    de-emphasis from levels, waveforms and codes
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.deemph import deemph_from_wave, deemphasis_db, steps

UI = 400e-12
POINTS = 16
SIX_DB = 20.0 * math.log10(2.0)


def stepped(levels, t0=0.0):
    step = np.arange(len(levels) * POINTS + 1)
    index = np.minimum(step // POINTS, len(levels) - 1)
    return t0 + step * UI / POINTS, np.asarray(levels, dtype=float)[index]


def two_level(pattern, transition, steady, middle):
    """Signed levels: transition after each change, steady on the last bit of a run."""
    magnitudes = []
    for k, bit in enumerate(pattern):
        changed = k > 0 and bit != pattern[k - 1]
        last = k + 1 == len(pattern) or pattern[k + 1] != bit
        magnitudes.append(transition if changed else steady if last else middle)
    return [m if bit else -m for m, bit in zip(magnitudes, pattern)]


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_deemphasis_db_known():
    assert deemphasis_db(0.4, 0.2) == pytest.approx(SIX_DB)
    assert deemphasis_db(0.2, 0.4) == pytest.approx(-SIX_DB)
    assert deemphasis_db(0.3, 0.3) == 0.0


def test_deemphasis_db_bad_input():
    for pair in ((0.0, 0.2), (0.2, 0.0), (-0.4, 0.2), (0.4, -0.2), (np.nan, 0.2), (0.2, np.inf), ("0.4", 0.2)):
        with pytest.raises(MeasureError):
            deemphasis_db(*pair)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_deemph_from_wave_square_pattern():
    pattern = [0] * 5 + [1] * 5
    pattern = pattern * 3
    t, v = stepped(two_level(pattern, 0.3, 0.15, 0.25))
    assert deemph_from_wave(t, v, UI / 2, UI, pattern) == pytest.approx(SIX_DB, abs=1e-12)

    # Swapped polarity gives the same value
    assert deemph_from_wave(t, -v, UI / 2, UI, pattern) == pytest.approx(SIX_DB, abs=1e-12)

    # Swapped levels give the negative value
    t, v = stepped(two_level(pattern, 0.15, 0.3, 0.25))
    assert deemph_from_wave(t, v, UI / 2, UI, pattern) == pytest.approx(-SIX_DB, abs=1e-12)


def test_deemph_from_wave_ignores_first_bit_and_short_runs():
    # Runs of two have no steady bit, and bit 0 follows no change
    pattern = [1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0]
    levels = two_level(pattern, 0.4, 0.2, 0.33)
    levels[0] = 0.9
    levels[4] = -0.05
    levels[13] = 0.05
    t, v = stepped(levels, t0=-1e-9)
    assert deemph_from_wave(t, v, -1e-9 + UI / 2, UI, pattern) == pytest.approx(SIX_DB, abs=1e-12)


def test_deemph_from_wave_averages_levels():
    pattern = [0, 0, 0, 1, 1, 1, 0, 0, 0]
    levels = [-0.2, -0.2, -0.2, 0.5, 0.2, 0.1, -0.3, -0.2, -0.3]
    t, v = stepped(levels)
    expected = 20.0 * math.log10(0.4 / 0.2)
    assert deemph_from_wave(t, v, UI / 2, UI, pattern) == pytest.approx(expected, abs=1e-12)


def test_deemph_from_wave_bad_input():
    pattern = [0] * 5 + [1] * 5
    t, v = stepped(two_level(pattern, 0.3, 0.15, 0.25))
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, UI / 2, UI, pattern + [0])
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, -UI / 2, UI, pattern)
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, UI / 2, UI, [1] * 10)
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, UI / 2, UI, [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, UI / 2, UI, pattern[:-1] + [3])
    with pytest.raises(MeasureError):
        deemph_from_wave(t, v, UI / 2, 0.0, pattern)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        deemph_from_wave(t, bad, UI / 2, UI, pattern)

    # A dead output has no level to divide by
    with pytest.raises(MeasureError):
        deemph_from_wave(t, np.zeros_like(v), UI / 2, UI, pattern)


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

def sweep(step_list, start=0.05):
    return list(start + np.concatenate(([0.0], np.cumsum(step_list))))


@pytest.mark.parametrize("large, small", [(2, 12), (12, 2)])
def test_steps_largest_and_least_in_both_orders(large, small):
    step_list = [0.6] * 15
    step_list[large] = 1.1
    step_list[small] = 0.2
    db = sweep(step_list)
    max_db, zero_db, step_max, step_min = steps(db)
    assert max_db == pytest.approx(0.05 + 0.6 * 13 + 1.1 + 0.2)
    assert zero_db == pytest.approx(0.05)
    assert step_max == pytest.approx(1.1)
    assert step_min == pytest.approx(0.2)


def test_steps_non_monotonic():
    # max_db is the value at code 15, not the largest value
    step_list = [0.6] * 15
    step_list[14] = -0.3
    step_list[5] = 0.9
    max_db, zero_db, step_max, step_min = steps(sweep(step_list))
    assert step_min == pytest.approx(-0.3)
    assert step_max == pytest.approx(0.9)
    assert max_db == pytest.approx(0.05 + 0.6 * 13 + 0.9 - 0.3)


def test_steps_bad_input():
    db = sweep([0.6] * 15)
    for bad in (db[:15], db + [9.0], db[:8] + [np.nan] + db[9:], db[:3] + ["x"] + db[4:], [], None):
        with pytest.raises(MeasureError):
            steps(bad)
