# ----------------------------------------------------------------------------
# test_txmeas_energy.py    supply energy per bit
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from txmeas import MeasureError
from txmeas.energy import energy_pj_per_bit
from txmeas.wave import read_wrdata

T = np.linspace(0.0, 10e-9, 101)
RATE = 2.5e9


# ----------------------------------------------------------------------------
# Known currents
# ----------------------------------------------------------------------------

def test_constant_current():
    # 10 mA from 1.2 V at 2.5 Gb/s
    i = np.full(T.size, 10e-3)
    assert energy_pj_per_bit(T, i, 1.2, RATE, 1e-9, 9e-9) == pytest.approx(4.8, rel=1e-12)
    assert energy_pj_per_bit(T, i, 1.2, 2 * RATE, 1e-9, 9e-9) == pytest.approx(2.4, rel=1e-12)


def test_supply_current_sign_ignored():
    i = np.full(T.size, -10e-3)
    assert energy_pj_per_bit(T, i, 1.2, RATE, 1e-9, 9e-9) == pytest.approx(4.8, rel=1e-12)


def test_window_with_step():
    # 10 mA then 20 mA from 1 ns, window 0.5..1.5 ns averages 15 mA
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    i = np.array([-10e-3, -10e-3, -20e-3, -20e-3])
    assert energy_pj_per_bit(t, i, 1.2, RATE, 0.5e-9, 1.5e-9) == pytest.approx(7.2, rel=1e-12)
    assert energy_pj_per_bit(t, i, 1.2, RATE, 0.2e-9, 0.7e-9) == pytest.approx(4.8, rel=1e-12)
    assert energy_pj_per_bit(t, i, 1.2, RATE, 1.2e-9, 2e-9) == pytest.approx(9.6, rel=1e-12)


def test_window_edges_interpolated():
    # Ramp 0 to 20 mA over 2 ns, window 0.5..1.0 ns averages 7.5 mA
    t = np.array([0.0, 2e-9])
    i = np.array([0.0, 20e-3])
    assert energy_pj_per_bit(t, i, 1.2, RATE, 0.5e-9, 1.0e-9) == pytest.approx(3.6, rel=1e-12)


def test_current_through_zero():
    # -10 to +10 mA linear, mean magnitude 5 mA
    t = np.array([0.0, 2e-9])
    i = np.array([-10e-3, 10e-3])
    assert energy_pj_per_bit(t, i, 1.2, RATE, 0.0, 2e-9) == pytest.approx(2.4, rel=1e-12)


def test_ngspice_supply_file():
    # 120 ohm on a 1.2 V source, which ngspice reports as -10 mA
    data = read_wrdata(os.path.join(ROOT, "tests", "cases", "wrdata_tran_single_names.txt"),
                       ["vin", "vout", "idd"])
    energy = energy_pj_per_bit(data["t"], data["idd"], 1.2, RATE, 0.1e-9, 0.9e-9)
    assert energy == pytest.approx(4.8, rel=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_window_outside_data():
    i = np.full(T.size, 10e-3)
    for window in ((-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9), (np.nan, 5e-9)):
        with pytest.raises(MeasureError):
            energy_pj_per_bit(T, i, 1.2, RATE, *window)


def test_bad_arguments():
    i = np.full(T.size, 10e-3)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(T, i, 0.0, RATE, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(T, i, 1.2, -RATE, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(T, i[:-1], 1.2, RATE, 1e-9, 9e-9)
    bad = i.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        energy_pj_per_bit(T, bad, 1.2, RATE, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(T[::-1], i, 1.2, RATE, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit([], [], 1.2, RATE, 1e-9, 9e-9)
