# ----------------------------------------------------------------------------
# test_txmeas_bits.py    bit decisions, comparison and alignment
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.bits import align, compare, sample
from txmeas.prbs import prbs7

UI = 400e-12
FILL = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1]


def nrz(bits, high=0.3, low=-0.3, points=16, t0=0.0):
    """Stepped NRZ waveform with bit k centred at t0 + (k + 0.5) * UI."""
    step = np.arange(len(bits) * points + 1)
    index = np.minimum(step // points, len(bits) - 1)
    t = t0 + step * UI / points
    v = np.where(np.array(bits)[index] == 1, high, low)
    return t, v


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_sample_recovers_bits():
    bits = prbs7(40)
    t, v = nrz(bits)
    assert sample(t, v, UI / 2, UI, 40) == bits

    # Both levels above the threshold, all ones
    assert sample(t, v + 0.5, UI / 2, UI, 40) == [1] * 40
    assert sample(t, v, UI / 2, UI, 40, threshold=0.4) == [0] * 40


def test_sample_half_ui_off_reads_neighbour():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    assert sample(t, v, 1.5 * UI, UI, 7) == bits[1:]


def test_sample_bad_input():
    t, v = nrz(prbs7(20))
    with pytest.raises(MeasureError):
        sample(t, v, UI / 2, UI, 21)
    with pytest.raises(MeasureError):
        sample(t, v, -UI / 2, UI, 5)
    with pytest.raises(MeasureError):
        sample(t, v, UI / 2, 0.0, 5)
    with pytest.raises(MeasureError):
        sample(t, v, UI / 2, UI, 0)
    with pytest.raises(MeasureError):
        sample(t, v[:-1], UI / 2, UI, 5)
    with pytest.raises(MeasureError):
        sample(t[::-1], v, UI / 2, UI, 5)
    bad = v.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        sample(t, bad, UI / 2, UI, 5)


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def test_align_known_lag():
    sent = prbs7(127)
    received = FILL + sent + FILL
    assert align(received, sent, 40) == (len(FILL), 0, 127)


def test_align_lag_zero_and_short_tail():
    sent = prbs7(127)
    assert align(sent, sent, 10) == (0, 0, 127)

    # A received stream ending early compares only its overlap
    received = FILL[:5] + sent[:100]
    assert align(received, sent, 20) == (5, 0, 100)


def test_align_inverted_is_no_match():
    sent = prbs7(127)
    received = FILL + [1 - bit for bit in sent] + FILL
    lag, errors, compared = align(received, sent, 40)
    assert compared >= 120
    assert errors >= 30
    assert compare(received, sent, len(FILL)) == (127, 127)


def test_align_one_flipped_bit():
    sent = prbs7(127)
    received = FILL + sent + FILL
    received[len(FILL) + 60] ^= 1
    assert align(received, sent, 40) == (len(FILL), 1, 127)


def test_align_earliest_on_ties():
    assert align([0] * 40, [0] * 16, 20) == (0, 0, 16)
    assert align([1, 0] * 30, [1, 0] * 8, 20) == (0, 0, 16)


def test_align_too_short():
    sent = prbs7(127)
    with pytest.raises(MeasureError):
        align(sent[:7], sent[:7], 0)
    with pytest.raises(MeasureError):
        align(sent[:30], sent, 25)
    with pytest.raises(MeasureError):
        align([], sent, 0)


def test_align_garbled_bits():
    sent = prbs7(127)
    for bad in ([2] + sent, [0.5] + sent, [None] + sent, ["1"] + sent, [np.nan] + sent):
        with pytest.raises(MeasureError):
            align(bad, sent, 5)
    with pytest.raises(MeasureError):
        align(sent, sent, -1)


# ----------------------------------------------------------------------------
# Comparison at a fixed lag
# ----------------------------------------------------------------------------

def test_compare_counts():
    sent = prbs7(50)
    received = [0, 0, 0] + sent
    assert compare(received, sent, 3) == (0, 50)
    received[3] ^= 1
    received[52] ^= 1
    assert compare(received, sent, 3) == (2, 50)
    assert compare(np.array(received), np.array(sent), 3) == (2, 50)


def test_compare_too_short():
    with pytest.raises(MeasureError):
        compare([0] * 10, [0] * 10, 3)
    with pytest.raises(MeasureError):
        compare([0] * 10, [0] * 10, 11)
