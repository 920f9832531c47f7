# ----------------------------------------------------------------------------
# test_channel_response.py    channel loss, delay and pulse arithmetic
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from channel import response  # noqa: E402
from txmeas import MeasureError  # noqa: E402
from txmeas.eye import crossing_times  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LOG_GRID = np.logspace(7, 10, 601)

# Trapezoid used throughout: 1 V, 100 ps delay, 20 ps edges, 380 ps flat
PULSE = dict(amplitude=1.0, delay=100e-12, edge=20e-12, flat=380e-12)


def trapezoid(t, amplitude, delay, edge, flat):
    rise = np.clip((t - delay) / edge, 0, 1)
    fall = np.clip((t - delay - edge - flat) / edge, 0, 1)
    return amplitude * (rise - fall)


def linear_grid(step=5e6, top=40e9):
    return np.arange(0, top + step / 2, step)


# ----------------------------------------------------------------------------
# S21 and insertion loss
# ----------------------------------------------------------------------------

def test_differential_s21_of_a_matched_through():
    # A matched through puts half the EMF on the load, so S21dd is exactly 1
    s21 = response.differential_s21([0.25, 0.25], [-0.25, -0.25], 1.0)
    assert s21 == pytest.approx([1.0, 1.0])


def test_differential_s21_sign_follows_the_pair_order():
    assert response.differential_s21([-0.1], [0.1], 1.0)[0] == pytest.approx(-0.4)


def test_insertion_loss_of_a_half_voltage_pad():
    f = LOG_GRID
    assert response.insertion_loss_db(f, np.full(f.size, 0.5 + 0j), 1.25e9) == pytest.approx(6.0206, abs=1e-4)


def test_insertion_loss_interpolates_in_db():
    f = np.array([1e9, 2e9])
    assert response.insertion_loss_db(f, np.array([1.0, 0.1]), 1.5e9) == pytest.approx(10.0)
    assert response.insertion_loss_db(f, np.array([0.1, 1.0]), 1.5e9) == pytest.approx(10.0)
    assert response.insertion_loss_db(f, np.array([0.1, 1.0]), 1.25e9) == pytest.approx(15.0)
    assert response.insertion_loss_db(f, np.array([1.0, 0.1]), 1.25e9) == pytest.approx(5.0)


@pytest.mark.parametrize("f, s21, at", [
    ([1e9, 2e9], [1.0, np.nan], 1.5e9),
    ([1e9, 2e9], [1.0, 0.0], 1.5e9),
    ([2e9, 1e9], [1.0, 0.5], 1.5e9),
    ([1e9, 2e9], [1.0, 0.5], 3e9),
    ([1e9, 2e9], [1.0], 1.5e9),
    ([1e9], [1.0], 1e9),
    ([], [], 1e9),
    ([1e9, 2e9], ["a", "b"], 1.5e9),
])
def test_insertion_loss_refuses_bad_input(f, s21, at):
    with pytest.raises(MeasureError):
        response.insertion_loss_db(f, s21, at)


# ----------------------------------------------------------------------------
# Phase delay
# ----------------------------------------------------------------------------

def test_phase_delay_of_a_pure_delay():
    f = LOG_GRID
    assert response.phase_delay(f, 0.3 * np.exp(-2j * np.pi * f * 1.7e-9), 1.25e9) == pytest.approx(1.7e-9, rel=1e-9)


def test_phase_delay_sign():
    f = LOG_GRID
    assert response.phase_delay(f, np.exp(2j * np.pi * f * 0.2e-9), 1.25e9) == pytest.approx(-0.2e-9, rel=1e-9)


def test_phase_delay_refuses_a_coarse_sweep():
    f = np.logspace(7, 10, 31)
    with pytest.raises(MeasureError):
        response.phase_delay(f, np.exp(-2j * np.pi * f * 1.7e-9), 1.25e9)


def test_phase_delay_refuses_a_late_start():
    f = np.linspace(1e9, 2e9, 1001)
    with pytest.raises(MeasureError):
        response.phase_delay(f, np.exp(-2j * np.pi * f * 1.7e-9), 1.25e9)


# ----------------------------------------------------------------------------
# Pulse by inverse FFT
# ----------------------------------------------------------------------------

def test_pulse_through_half_gain_and_delay():
    f = linear_grid()
    t, v = response.pulse_response(f, 0.5 * np.exp(-2j * np.pi * f * 1e-9), t_stop=4e-9, dt=0.5e-12, **PULSE)

    # The flat response is cut at 40 GHz, so corners ring; compare away from them
    expected = 0.5 * trapezoid(t - 1e-9, **PULSE)
    corners = 1e-9 + PULSE["delay"] + np.cumsum([0, PULSE["edge"], PULSE["flat"], PULSE["edge"]])
    clear = np.min(np.abs(t[:, None] - corners[None, :]), axis=1) > 30e-12
    assert np.max(np.abs(v - expected)[clear]) < 0.01
    assert crossing_times(t, v, 0.25) == pytest.approx([1.11e-9, 1.51e-9], abs=0.2e-12)


def test_pulse_through_rc_lowpass():
    tau = 100e-12
    f = linear_grid()
    h = 1 / (1 + 2j * np.pi * f * tau)
    t, v = response.pulse_response(f, h, t_stop=2e-9, dt=0.5e-12, **PULSE)

    # Trapezoid as four ramps, each through the RC: t - tau (1 - exp(-t/tau))
    def ramp(x):
        x = np.maximum(x, 0)
        return x - tau * (1 - np.exp(-x / tau))

    a, d, e, w = PULSE["amplitude"], PULSE["delay"], PULSE["edge"], PULSE["flat"]
    expected = a / e * (ramp(t - d) - ramp(t - d - e) - ramp(t - d - e - w) + ramp(t - d - 2 * e - w))
    assert np.max(np.abs(v - expected)) < 0.005


def test_pulse_response_refuses_bad_sweeps():
    f = linear_grid()
    h = np.ones(f.size, dtype=complex)
    with pytest.raises(MeasureError):
        response.pulse_response(f[1:], h[1:], t_stop=2e-9, dt=1e-12, **PULSE)
    uneven = f.copy()
    uneven[5] += 1e6
    with pytest.raises(MeasureError):
        response.pulse_response(uneven, h, t_stop=2e-9, dt=1e-12, **PULSE)
    with pytest.raises(MeasureError):
        response.pulse_response(f, h, t_stop=150e-9, dt=1e-12, **PULSE)
    garbled = h.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        response.pulse_response(f, garbled, t_stop=2e-9, dt=1e-12, **PULSE)


# ----------------------------------------------------------------------------
# Cursors and their comparison
# ----------------------------------------------------------------------------

def test_cursors_of_a_known_shape():
    # Uneven time points, as a transient writes them
    t = np.sort(np.concatenate([np.linspace(0, 4e-9, 3001), np.linspace(1e-9, 1.2e-9, 77)]))
    v = np.exp(-((t - 1.1e-9) / 0.3e-9) ** 2)
    result = response.cursors(t, v, 0.4e-9)
    assert result["peak"] == pytest.approx(1.0, abs=1e-5)
    assert result["t_peak"] == pytest.approx(1.1e-9, abs=0.05e-12)
    expected = [np.exp(-(k * 0.4 / 0.3) ** 2) for k in (1, 2, 3)]
    assert result["post"] == pytest.approx(expected, abs=1e-4)


def test_cursors_refuse_a_peak_at_the_edge_and_short_data():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        response.cursors(t, -t, 0.4e-9)
    with pytest.raises(MeasureError):
        response.cursors(t, np.exp(-((t - 0.5e-9) / 0.1e-9) ** 2), 0.4e-9)
    with pytest.raises(MeasureError):
        response.cursors([0.0], [1.0], 0.4e-9)


def cursor_set(peak, t_peak, post):
    return {"peak": peak, "t_peak": t_peak, "post": list(post)}


def test_mismatch_picks_the_worst_cursor_in_either_order():
    reference = cursor_set(0.5, 2e-9, [0.1, 0.05, 0.02])
    late = cursor_set(0.5, 2e-9, [0.105, 0.05, 0.035])
    early = cursor_set(0.5, 2e-9, [0.115, 0.05, 0.025])
    error, cursor, _ = response.pulse_mismatch(reference, late)
    assert (error, cursor) == (pytest.approx(0.03), "post3")
    error, cursor, _ = response.pulse_mismatch(reference, early)
    assert (error, cursor) == (pytest.approx(0.03), "post1")


def test_mismatch_scales_by_the_reference_peak():
    small = cursor_set(0.25, 2e-9, [0.1, 0.05, 0.02])
    large = cursor_set(0.5, 2.003e-9, [0.1, 0.05, 0.02])
    assert response.pulse_mismatch(small, large)[:2] == (pytest.approx(1.0), "peak")
    assert response.pulse_mismatch(large, small)[:2] == (pytest.approx(0.5), "peak")
    assert response.pulse_mismatch(small, large)[2] == pytest.approx(3e-12)
    assert response.pulse_mismatch(large, small)[2] == pytest.approx(3e-12)


def test_mismatch_refuses_unlike_sets():
    reference = cursor_set(0.5, 2e-9, [0.1, 0.05, 0.02])
    with pytest.raises(MeasureError):
        response.pulse_mismatch(reference, cursor_set(0.5, 2e-9, [0.1, 0.05]))
    with pytest.raises(MeasureError):
        response.pulse_mismatch(reference, {"peak": 0.5})
    with pytest.raises(MeasureError):
        response.pulse_mismatch(cursor_set(0.0, 2e-9, [0.1, 0.05, 0.02]), reference)


# ----------------------------------------------------------------------------
# Series share from ladder rows
# ----------------------------------------------------------------------------

def test_series_share_of_known_rows():
    path = os.path.join(CASES, "channel_share.sp")
    assert response.series_share(path, 1.25e9) == pytest.approx(0.2 / 0.22, rel=1e-9)


def test_series_share_refuses_missing_and_garbled_rows(tmp_path):
    with pytest.raises(MeasureError):
        response.series_share(tmp_path / "absent.sp", 1.25e9)

    with open(os.path.join(CASES, "channel_share.sp")) as handle:
        text = handle.read()
    cases = {
        "no_inductor.sp": text.replace("Lpa1s1 ", "Lpa1s9 "),
        "no_capacitor.sp": text.replace("Cpa1d1 ", "Cpa1d9 "),
        "bad_value.sp": text.replace("Rpa1s1   pa1_1  pa1_2   20", "Rpa1s1   pa1_1  pa1_2   2O"),
        "negative.sp": text.replace("Rpa1dc   inp    pa1_0   10", "Rpa1dc   inp    pa1_0   -10"),
        "empty.sp": "",
    }
    for name, body in cases.items():
        path = tmp_path / name
        path.write_text(body)
        with pytest.raises(MeasureError):
            response.series_share(path, 1.25e9)
