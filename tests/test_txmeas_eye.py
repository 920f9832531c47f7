# ----------------------------------------------------------------------------
# test_txmeas_eye.py    eye height, crossings and eye width
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.eye import crossing_times, eye_height, eye_width
from txmeas.prbs import prbs7

UI = 400e-12
POINTS = 16


def stepped(levels):
    """Waveform holding levels[k] over bit k, sampled POINTS times a UI."""
    step = np.arange(len(levels) * POINTS + 1)
    index = np.minimum(step // POINTS, len(levels) - 1)
    t = step * UI / POINTS
    return t, np.asarray(levels, dtype=float)[index]


def centres(count):
    return (np.arange(count) + 0.5) * UI


def isi_levels(bits, one=0.2, zero=-0.15, post=0.03):
    """Main level plus a post-cursor of +-post from the previous bit."""
    levels = []
    for k, bit in enumerate(bits):
        previous = bits[k - 1] if k else bit
        levels.append((one if bit else zero) + (post if previous else -post))
    return levels


# ----------------------------------------------------------------------------
# Eye height
# ----------------------------------------------------------------------------

def test_eye_height_prbs_with_isi():
    # Worst 1 follows a 0 (0.2 - 0.03), worst 0 follows a 1 (-0.15 + 0.03)
    bits = prbs7(127)
    t, v = stepped(isi_levels(bits))
    assert eye_height(t, v, centres(127), bits) == pytest.approx(0.29, abs=1e-12)


def test_eye_height_swapped_polarity_is_negative():
    # Ones now sit at -0.2 -+ 0.03 and zeros at +0.15 -+ 0.03
    bits = prbs7(127)
    t, v = stepped(isi_levels(bits))
    assert eye_height(t, -v, centres(127), bits) == pytest.approx(-0.41, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_height_worst_in_both_orders(reverse):
    bits = [1, 1, 1, 0, 0, 0, 1, 0]
    levels = [0.21, 0.17, 0.25, -0.10, -0.16, -0.13, 0.19, -0.18]
    if reverse:
        bits, levels = bits[::-1], levels[::-1]
    t, v = stepped(levels)
    assert eye_height(t, v, centres(8), bits) == pytest.approx(0.17 - -0.10, abs=1e-12)


def test_eye_height_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, -1.0, 0.0])
    assert eye_height(t, v, [0.5, 2.5], [1, 0]) == pytest.approx(0.5 - -0.5)


def test_eye_height_bad_input():
    bits = prbs7(20)
    t, v = stepped(isi_levels(bits))
    with pytest.raises(MeasureError):
        eye_height(t, v, centres(20), [1] * 20)
    with pytest.raises(MeasureError):
        eye_height(t, v, centres(20), [0] * 20)
    with pytest.raises(MeasureError):
        eye_height(t, v, centres(19), bits)
    with pytest.raises(MeasureError):
        eye_height(t, v, centres(21), bits + [1])
    with pytest.raises(MeasureError):
        eye_height(t, v, centres(20), bits[:-1] + [2])
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        eye_height(t, bad, centres(20), bits)
    with pytest.raises(MeasureError):
        eye_height(t[:1], v[:1], [0.0, 0.0], [0, 1])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_times_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0, -1.0])
    assert crossing_times(t, v) == pytest.approx([0.5, 2.25])
    assert crossing_times(t, v + 0.5, threshold=0.5) == pytest.approx([0.5, 2.25])
    assert crossing_times(t, v, threshold=-2.0) == pytest.approx([2.75, 3.5])


def test_crossing_times_touch_and_sample_on_threshold():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert crossing_times(t, np.array([-1.0, 0.0, -1.0, 0.0, -1.0])).size == 0
    assert crossing_times(t, np.array([-1.0, 0.0, 1.0, 0.0, -1.0])) == pytest.approx([1.0, 3.0])


def test_crossing_times_sine():
    t = np.linspace(0.0, 2e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    expected = (np.array([1.0, 2.0, 3.0, 4.0]) * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert crossing_times(t, v) == pytest.approx(expected, abs=1e-15)


def test_crossing_times_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        crossing_times(t, np.array([0.0, np.nan, 1.0]))
    with pytest.raises(MeasureError):
        crossing_times(t, np.array([0.0, 1.0]))
    with pytest.raises(MeasureError):
        crossing_times(t[::-1], np.array([-1.0, 0.0, 1.0]))


# ----------------------------------------------------------------------------
# Eye width
# ----------------------------------------------------------------------------

# Crossing phases in UI around the boundary, spread 0.11 UI peak to peak
JITTER = [-0.06, -0.02, 0.0, 0.03, 0.05, -0.01, 0.02]


def jittered(phase, t_ref=0.0, jitter=JITTER):
    return np.array([t_ref + (3 * k + 5 + phase + offset) * UI for k, offset in enumerate(jitter)])


def test_eye_width_astride_ui_boundary():
    assert eye_width(jittered(0.0), 0.0, UI) == pytest.approx(0.89, abs=1e-9)


def test_eye_width_mid_ui_and_offset_reference():
    assert eye_width(jittered(0.5), 0.0, UI) == pytest.approx(0.89, abs=1e-9)
    assert eye_width(jittered(0.98, t_ref=37e-12), 37e-12, UI) == pytest.approx(0.89, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_width_order_free(order):
    crossings = jittered(0.0)[::order]
    assert eye_width(crossings, 0.0, UI) == pytest.approx(0.89, abs=1e-9)


def test_eye_width_from_waveform():
    # Edges of a stepped PRBS7 sit at whole UIs with 1/POINTS UI of slope
    bits = prbs7(127)
    t, v = stepped([0.3 if bit else -0.3 for bit in bits])
    crossings = crossing_times(t, v)
    assert crossings.size == 63
    assert eye_width(crossings, 0.0, UI) == pytest.approx(1.0, abs=1e-9)


def test_eye_width_too_few_crossings():
    with pytest.raises(MeasureError):
        eye_width([], 0.0, UI)
    with pytest.raises(MeasureError):
        eye_width(jittered(0.0)[:4], 0.0, UI)
    with pytest.raises(MeasureError):
        eye_width(np.append(jittered(0.0), np.nan), 0.0, UI)
    with pytest.raises(MeasureError):
        eye_width(jittered(0.0), 0.0, 0.0)
    with pytest.raises(MeasureError):
        eye_width(jittered(0.0), np.inf, UI)
