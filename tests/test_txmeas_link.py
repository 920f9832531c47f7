# ----------------------------------------------------------------------------
# test_txmeas_link.py    far-end bit check and eye on known waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from txmeas import MeasureError, link, prbs

UI = 400e-12
RAMP = 100e-12
STEP = 5e-12
PREAMBLE = 24


def nrz(bits, amplitude=0.1, post=0.0, delay=0.0, shift=None):
    """Flat-top NRZ with linear ramps centred on each boundary.

    Level k is amplitude*s[k] - post*s[k-1] with s = 2b - 1. shift moves
    the boundary before bit k by shift(k) seconds.
    """
    signs = 2 * np.asarray(bits) - 1
    levels = amplitude * signs - post * np.concatenate(([signs[0]], signs[:-1]))
    t = np.arange(0, (len(bits) + 1) * UI, STEP)
    v = np.empty_like(t)
    boundaries = delay + UI * np.arange(len(bits) + 1)
    if shift is not None:
        boundaries = boundaries + np.array([shift(k) for k in range(len(bits) + 1)])
    index = np.clip(np.searchsorted(boundaries, t, side="right") - 1, 0, len(bits) - 1)
    v[:] = levels[index]
    for k in range(1, len(bits)):
        near = np.abs(t - boundaries[k]) < RAMP / 2
        fraction = (t[near] - (boundaries[k] - RAMP / 2)) / RAMP
        v[near] = levels[k - 1] + (levels[k] - levels[k - 1]) * fraction
    return t, v


def stream(count):
    sent = prbs.prbs7(count)
    return [k % 2 for k in range(PREAMBLE)] + sent, sent


def run(t, v, sent, begin=0.0, least=254):
    return link.far_end(t, v, UI, begin, 10e-9, t[-1] - UI, sent, least)


# ---- centre phase ----

def test_centre_is_half_a_ui_after_crossings():
    crossings = 100e-12 + UI * np.arange(40)
    assert link.centre_phase(crossings, UI) == pytest.approx(300e-12, abs=1e-15)


def test_centre_unwraps_crossings_astride_the_boundary():
    crossings = UI * np.arange(40) + np.where(np.arange(40) % 2, 10e-12, -10e-12)
    assert link.centre_phase(crossings, UI) == pytest.approx(200e-12, abs=1e-15)


def test_centre_needs_crossings():
    with pytest.raises(MeasureError):
        link.centre_phase(UI * np.arange(5), UI)
    with pytest.raises(MeasureError):
        link.centre_phase([np.nan] * 30, UI)


# ---- clean link ----

def test_clean_stream_has_known_eye_and_latency():
    bits, sent = stream(300)
    t, v = nrz(bits, amplitude=0.1, delay=37e-12)
    result = run(t, v, sent)
    assert result["errors"] == 0
    assert result["latency_bits"] == PREAMBLE
    assert result["bits"] >= 254
    assert result["eye_height"] == pytest.approx(0.2, abs=1e-9)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert result["first_centre"] == pytest.approx(37e-12 + (PREAMBLE + 0.5) * UI, abs=1e-15)


def test_later_start_shortens_latency():
    bits, sent = stream(300)
    t, v = nrz(bits)
    result = run(t, v, sent, begin=10 * UI + 1e-12)
    assert result["latency_bits"] == PREAMBLE - 10
    assert result["errors"] == 0


def test_post_cursor_closes_height_by_twice_its_size():
    bits, sent = stream(300)
    t, v = nrz(bits, amplitude=0.1, post=0.03)
    assert run(t, v, sent)["eye_height"] == pytest.approx(0.14, abs=1e-9)


def test_alternating_edge_shift_sets_width():
    bits, sent = stream(300)
    t, v = nrz(bits, shift=lambda k: 20e-12 if k % 2 else -20e-12)
    assert run(t, v, sent)["eye_width_ui"] == pytest.approx(0.9, abs=0.002)


# ---- faults seen ----

def test_one_flipped_bit_is_one_error():
    bits, sent = stream(300)
    bits[PREAMBLE + 100] ^= 1
    t, v = nrz(bits)
    result = run(t, v, sent)
    assert result["errors"] == 1
    assert result["latency_bits"] == PREAMBLE


def test_inverted_stream_is_no_match():
    bits, sent = stream(300)
    t, v = nrz(bits)
    result = run(t, -v, sent)
    assert result["errors"] > result["bits"] // 3
    assert result["eye_height"] < 0


def test_too_short_a_run_fails():
    bits, sent = stream(200)
    t, v = nrz(bits)
    with pytest.raises(MeasureError):
        run(t, v, sent)


def test_flat_or_garbled_waveform_fails():
    bits, sent = stream(300)
    t, v = nrz(bits)
    with pytest.raises(MeasureError):
        run(t, np.zeros_like(v), sent)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        run(t, v, sent)


def test_window_outside_the_data_fails():
    bits, sent = stream(300)
    t, v = nrz(bits)
    with pytest.raises(MeasureError):
        link.far_end(t, v, UI, -1e-9, 10e-9, t[-1] - UI, sent, 254)
    with pytest.raises(MeasureError):
        link.far_end(t, v, UI, 0.0, 10e-9, t[-1] + UI, sent, 254)
