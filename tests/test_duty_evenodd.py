# ----------------------------------------------------------------------------
# test_duty_evenodd.py    tests of the even/odd UI-width measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txmeas import evenodd
from txmeas.errors import MeasureError

UI = 400e-12
STEP = 1e-12


def pattern(difference, cycles=10, edge=80e-12, swing=0.3, delay=130e-12, bits=None):
    """Differential trapezoid whose high UIs are longer by difference.

    bits, when given, replaces the 1010 pattern with any bit list, each bit
    alternately a long (even) and a short (odd) UI.
    """
    bits = bits if bits is not None else [1, 0] * cycles
    widths = [UI + difference / 2 if k % 2 == 0 else UI - difference / 2 for k in range(len(bits))]
    starts = delay + np.concatenate([[0.0], np.cumsum(widths)])
    points_t, points_v = [0.0], [-swing]
    level = -swing
    for start, bit in zip(starts, bits):
        target = swing if bit else -swing
        if target != level:
            points_t += [start - edge / 2, start + edge / 2]
            points_v += [level, target]
            level = target
    t = np.arange(0.0, starts[-1] + 2 * UI, STEP)
    return t, np.interp(t, points_t, points_v)


def clock(high, period=2 * UI, edge=50e-12, vdd=1.2, delay=100e-12, periods=10):
    points_t, points_v = [0.0], [0.0]
    for k in range(periods):
        rise = delay + k * period
        fall = rise + high
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    t = np.arange(0.0, (periods + 1) * period, STEP)
    return t, np.interp(t, points_t, points_v)


# ---- known difference ------------------------------------------------------

@pytest.mark.parametrize("difference", [30e-12, -30e-12])
def test_known_difference_both_signs(difference):
    t, v = pattern(difference)
    value, cycles = evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1])
    assert value == pytest.approx(difference, abs=0.2e-12)
    assert cycles >= 8


def test_parity_flips_sign():
    t, v = pattern(30e-12)
    value, _ = evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1], even_high=False)
    assert value == pytest.approx(-30e-12, abs=0.2e-12)


def test_window_with_odd_start():
    # starting inside a high UI must not shift the pairing of high and low
    t, v = pattern(30e-12)
    value, _ = evenodd.pattern_even_odd(t, v, UI, 700e-12, t[-1])
    assert value == pytest.approx(30e-12, abs=0.2e-12)


def test_inverted_signal_flips_sign():
    t, v = pattern(30e-12)
    value, _ = evenodd.pattern_even_odd(t, -v, UI, 0.0, t[-1])
    assert value == pytest.approx(-30e-12, abs=0.2e-12)


# ---- slips and bad input ---------------------------------------------------

def test_two_ui_slip_fails():
    # one repeated bit makes a 2 UI wide pulse
    t, v = pattern(0.0, bits=[1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1])


def test_wrong_rate_fails():
    # the same pattern judged at twice its UI
    t, v = pattern(30e-12)
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, 2 * UI, 0.0, t[-1])


def test_too_few_cycles_fail():
    t, v = pattern(30e-12, cycles=3)
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1])


def test_flat_signal_fails():
    t = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, np.full_like(t, 0.2), UI, 0.0, t[-1])


def test_glitch_fails():
    t, v = pattern(30e-12)
    spike = (t > 2.0e-9) & (t < 2.01e-9)
    v = np.where(spike, -v, v)
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1])


def test_nan_fails():
    t, v = pattern(30e-12)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, UI, 0.0, t[-1])


def test_empty_window_fails():
    t, v = pattern(30e-12)
    with pytest.raises(MeasureError):
        evenodd.pattern_even_odd(t, v, UI, 3e-9, 3e-9)


# ---- detector tap ----------------------------------------------------------

def test_tap_differential_clocks():
    # ckp high 385 ps, ckn its complement: 30 ps of even/odd difference
    t, ckp = clock(385e-12)
    ckn = 1.2 - ckp
    found = evenodd.tap_even_odd(t, ckp, ckn, 1.2, 0.0, t[-1])
    assert found["tap"] == pytest.approx(-30e-12, abs=0.2e-12)
    assert found["common"] == pytest.approx(0.0, abs=0.2e-12)


def test_tap_common_error_unseen():
    # both clocks high 8 ps too long: all of it is common
    t, ckp = clock(404e-12)
    _, ckn = clock(404e-12, delay=500e-12)
    found = evenodd.tap_even_odd(t, ckp, ckn, 1.2, 0.0, t[-1])
    assert found["tap"] == pytest.approx(0.0, abs=0.2e-12)
    assert found["common"] == pytest.approx(8e-12, abs=0.2e-12)


@pytest.mark.parametrize("high_p, high_n", [(390e-12, 404e-12), (404e-12, 390e-12)])
def test_tap_unequal_clocks_both_orders(high_p, high_n):
    t, ckp = clock(high_p)
    _, ckn = clock(high_n, delay=500e-12)
    found = evenodd.tap_even_odd(t, ckp, ckn, 1.2, 0.0, t[-1])
    p, n = 2 * high_p - 800e-12, 2 * high_n - 800e-12
    assert found["tap"] == pytest.approx((p - n) / 2, abs=0.2e-12)
    assert found["common"] == pytest.approx((p + n) / 2, abs=0.2e-12)


def test_stopped_clock_fails():
    t = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        evenodd.tap_even_odd(t, np.zeros_like(t), np.full_like(t, 1.2), 1.2, 0.0, t[-1])


# ---- start of the pattern --------------------------------------------------

@pytest.mark.parametrize("idle_bits", [3, 9])
def test_pattern_start_after_the_idle_line(idle_bits):
    # one start-up pulse, the line held low, then 1010
    t, v = pattern(0.0, delay=130e-12, bits=[1, 0] + [0] * idle_bits + [1, 0] * 8)
    start = 130e-12 + (2 + idle_bits) * UI
    assert evenodd.pattern_start(t, v, UI, t[-1]) == pytest.approx(start, abs=0.2e-12)


def test_pattern_start_ignores_later_slips():
    # a slip after before does not move the start
    t, v = pattern(0.0, delay=1.3e-9, bits=[1, 0] * 4 + [1, 1, 0] + [1, 0] * 4)
    assert evenodd.pattern_start(t, v, UI, 1.3e-9 + 7.5 * UI) == pytest.approx(1.3e-9, abs=0.2e-12)
    assert evenodd.pattern_start(t, v, UI, t[-1]) > 1.3e-9 + 8 * UI


def test_pattern_start_without_idle_is_the_first_crossing():
    t, v = pattern(0.0, delay=130e-12)
    assert evenodd.pattern_start(t, v, UI, t[-1]) == pytest.approx(130e-12, abs=0.2e-12)


def test_pattern_start_flat_fails():
    t = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        evenodd.pattern_start(t, np.full_like(t, -0.3), UI, t[-1])
