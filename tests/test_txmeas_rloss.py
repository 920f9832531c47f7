# ----------------------------------------------------------------------------
# test_txmeas_rloss.py    differential return loss
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.rloss import CEILING_DB, min_return_loss, return_loss_db

F_LO = 10e6
F_HI = 1.25e9
FREQ = np.unique(np.concatenate((np.logspace(6, 9.5, 71), [F_LO, F_HI])))
THIRD_DB = 20.0 * math.log10(3.0)


def parallel_rc(freq, r=100.0, c=0.5e-12):
    return r / (1.0 + 2j * np.pi * freq * r * c)


def series_rc(freq, r=100.0, c=100e-12):
    return r + 1.0 / (2j * np.pi * freq * c)


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

def test_matched_load_hits_ceiling():
    rl = return_loss_db(FREQ, np.full(FREQ.size, 100.0 + 0j))
    assert np.all(rl == CEILING_DB)
    assert CEILING_DB == 100.0


def test_resistive_mismatch():
    # 50 and 200 ohm both reflect a third
    assert return_loss_db(FREQ, np.full(FREQ.size, 50.0)) == pytest.approx(THIRD_DB)
    assert return_loss_db(FREQ, np.full(FREQ.size, 200.0)) == pytest.approx(THIRD_DB)
    assert THIRD_DB == pytest.approx(9.542, abs=1e-3)

    # 25 ohm against a 50 ohm reference reflects a third as well
    assert return_loss_db(FREQ, np.full(FREQ.size, 25.0), z0=50.0) == pytest.approx(THIRD_DB)


def test_parallel_capacitor_curve():
    # Gamma = -j w R C / (2 + j w R C) for R = z0
    x = 2 * np.pi * FREQ * 100.0 * 0.5e-12
    expected = -20.0 * np.log10(x / np.sqrt(4.0 + x * x))
    assert return_loss_db(FREQ, parallel_rc(FREQ)) == pytest.approx(expected, rel=1e-12)
    assert return_loss_db([F_HI], parallel_rc(np.array([F_HI]))) == pytest.approx([14.303], abs=1e-3)


def test_return_loss_bad_input():
    z = parallel_rc(FREQ)
    with pytest.raises(MeasureError):
        return_loss_db(FREQ[:-1], z)
    bad = z.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        return_loss_db(FREQ, bad)
    with pytest.raises(MeasureError):
        return_loss_db(FREQ, z, z0=0.0)
    with pytest.raises(MeasureError):
        return_loss_db([], [])
    with pytest.raises(MeasureError):
        return_loss_db([1e9], [-100.0])


# ----------------------------------------------------------------------------
# Least over a band
# ----------------------------------------------------------------------------

def test_min_worst_at_top_of_band():
    # Worse still above 1.25 GHz, which lies outside the band
    rl, at = min_return_loss(FREQ, parallel_rc(FREQ), F_LO, F_HI)
    assert at == F_HI
    assert rl == pytest.approx(14.303, abs=1e-3)


def test_min_worst_at_bottom_of_band():
    # |Gamma| = 1 / sqrt(1 + (2 w R C)^2), worse still below 10 MHz
    rl, at = min_return_loss(FREQ, series_rc(FREQ), F_LO, F_HI)
    assert at == F_LO
    x = 2 * 2 * np.pi * F_LO * 100.0 * 100e-12
    assert rl == pytest.approx(10.0 * math.log10(1.0 + x * x), rel=1e-12)


@pytest.mark.parametrize("notch", [40e6, 900e6])
def test_min_picks_worst_point(notch):
    z = np.full(FREQ.size, 100.0 + 0j)
    z[np.argmin(np.abs(FREQ - 200e6))] = 60.0
    z[np.argmin(np.abs(FREQ - notch))] = 50.0
    rl, at = min_return_loss(FREQ, z, F_LO, F_HI)
    assert rl == pytest.approx(THIRD_DB)
    assert at == FREQ[np.argmin(np.abs(FREQ - notch))]


def test_band_edges_inclusive():
    freq = np.array([F_LO, 100e6, F_HI])
    z = np.array([50.0, 100.0, 80.0])
    assert min_return_loss(freq, z, F_LO, F_HI) == (pytest.approx(THIRD_DB), F_LO)
    assert min_return_loss(freq, z, 50e6, F_HI)[1] == F_HI


def test_band_not_covered():
    z = parallel_rc(FREQ)
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, z, F_LO, 5e9)
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, z, 100e3, F_HI)
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, z, F_HI, F_LO)

    # No point falls inside a narrow band between two points
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, z, 1.001e9, 1.002e9)


def test_min_bad_input():
    z = parallel_rc(FREQ)
    with pytest.raises(MeasureError):
        min_return_loss(FREQ[::-1], z[::-1], F_LO, F_HI)
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, z, np.nan, F_HI)
    bad = z.copy()
    bad[10] = np.inf
    with pytest.raises(MeasureError):
        min_return_loss(FREQ, bad, F_LO, F_HI)
