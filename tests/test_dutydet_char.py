# ----------------------------------------------------------------------------
# test_dutydet_char.py    detector characterisation arithmetic
# ----------------------------------------------------------------------------

import math
import random
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dutydet_char as char  # noqa: E402
from model.dutydet_char import CharError  # noqa: E402

VDD = 1.2
PERIOD = 800e-12

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")


# ----------------------------------------------------------------------------
# Filter time constant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(0.0, 0.6), (1.2, 0.6)])
def test_step_tau_known_both_directions(start, end):
    tau = 230e-9
    t = np.linspace(0.0, 900e-9, 4001)
    t_step = 2e-9
    v = np.where(t < t_step, start, end + (start - end) * np.exp(-(t - t_step) / tau))
    assert char.step_tau(t, v, t_step, end) == pytest.approx(tau, rel=1e-3)


def test_step_tau_unsettled_fails():
    t = np.linspace(0.0, 100e-9, 501)
    v = 0.6 * (1.0 - np.exp(-t / 230e-9))
    with pytest.raises(CharError):
        char.step_tau(t, v, 0.0, 0.6)


def test_step_tau_wrong_end_fails():
    t = np.linspace(0.0, 900e-9, 4001)
    v = 0.6 * (1.0 - np.exp(-t / 230e-9))
    with pytest.raises(CharError):
        char.step_tau(t, v, 0.0, v[0])


def test_step_tau_garbled_fails():
    t = np.linspace(0.0, 900e-9, 11)
    v = np.full_like(t, np.nan)
    with pytest.raises(CharError):
        char.step_tau(t, v, 0.0, 0.6)


# ----------------------------------------------------------------------------
# Clock high time
# ----------------------------------------------------------------------------

def trapezoid(t, high, period=PERIOD, edge=40e-12, delay=0.0):
    """Clock whose 50 % width is high, 0 to VDD with linear edges."""
    phase = np.mod(t - delay, period)
    top = high - edge
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - edge - top) / edge, 0.0, 1.0)
    return VDD * (rise - fall)


@pytest.mark.parametrize("delay", [0.0, 500e-12])
def test_high_time_known_from_either_level(delay):
    t = np.arange(0.0, 12e-9, 1e-12)
    v = trapezoid(t, 360e-12, delay=delay)
    assert char.high_time(t, v, VDD / 2) == pytest.approx(360e-12, abs=0.5e-12)


def test_high_time_needs_whole_cycles():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(CharError):
        char.high_time(t, np.zeros_like(t), VDD / 2)


# ----------------------------------------------------------------------------
# Settled level and ripple
# ----------------------------------------------------------------------------

def settling(t, level, amount, tau, ripple):
    return level + amount * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * t / PERIOD)


@pytest.mark.parametrize("amount", [3e-3, -3e-3])
def test_settled_level_known(amount):
    tau = 240e-9
    t = np.arange(0.0, 60e-9, 2e-12)
    v = settling(t, 0.5400, amount, tau, 0.5e-3)
    centres, means = char.period_means(t, v, PERIOD, 8e-9, 59.2e-9)
    level, fitted, origin = char.settled_level(centres, means, tau)
    assert level == pytest.approx(0.5400, abs=2e-6)
    assert fitted * math.exp(origin / tau) == pytest.approx(amount, rel=1e-3)


def test_settled_level_needs_points():
    with pytest.raises(CharError):
        char.settled_level([1e-9, 2e-9], [0.5, 0.5], 240e-9)


def test_period_means_window_outside_fails():
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(CharError):
        char.period_means(t, np.zeros_like(t), PERIOD, 8e-9, 20e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_ripple_keeps_sign_of_larger_peak(sign):
    # a peak of 0.8 mV one way and 0.4 mV the other
    tau = 240e-9
    t = np.arange(0.0, 40e-9, 1e-12)
    phase = np.mod(t, PERIOD) / PERIOD
    shape = np.where(phase < 0.5, 0.8e-3 * np.sin(2 * np.pi * phase),
                     0.4e-3 * np.sin(2 * np.pi * phase))
    shape -= shape.mean()
    v = 0.1 + 2e-3 * np.exp(-t / tau) + sign * shape
    centres, means = char.period_means(t, v, PERIOD, 4e-9, 36e-9)
    level, amount, origin = char.settled_level(centres, means, tau)
    ripple = char.worst_ripple(t, v, level, amount, origin, tau, PERIOD, 4e-9, 36e-9)
    assert ripple == pytest.approx(sign * np.abs(shape).max(), rel=0.02)
    assert np.abs(shape).max() == pytest.approx(shape.max())


def test_worst_ripple_window_outside_fails():
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(CharError):
        char.worst_ripple(t, np.zeros_like(t), 0.0, 0.0, 0.0, 1e-7, PERIOD, 0.0, 20e-9)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def test_gain_known_and_order_free():
    # 1.5 mV a ps: 0 V at 400 ps high, -120 mV at 360 ps high
    levels = [0.0, -0.120]
    highs = [400e-12, 360e-12]
    slope = char.gain(levels, highs, PERIOD)
    assert slope * 1e3 * 1e-12 == pytest.approx(1.5, rel=1e-9)
    assert char.gain(levels[::-1], highs[::-1], PERIOD) == pytest.approx(slope, rel=1e-12)


def test_gain_equal_duties_fails():
    with pytest.raises(CharError):
        char.gain([0.0, 0.1], [400e-12, 400e-12], PERIOD)


# ----------------------------------------------------------------------------
# Decisions, offset and common-mode range
# ----------------------------------------------------------------------------

def test_decision_levels():
    assert char.decision(1.19, VDD) is True
    assert char.decision(0.01, VDD) is False
    with pytest.raises(CharError):
        char.decision(0.6, VDD)


def test_trip_known_and_order_free():
    trials = [(-30.0, False), (30.0, True), (0.0, False), (15.0, True), (7.5, True),
              (3.75, True), (1.875, False), (2.8125, True)]
    assert char.trip(trials) == pytest.approx(2.34375)
    assert char.trip(list(reversed(trials))) == pytest.approx(2.34375)


def test_trip_non_monotonic_fails():
    with pytest.raises(CharError):
        char.trip([(-1.0, True), (0.0, False), (1.0, True)])


def test_trip_out_of_range_fails():
    with pytest.raises(CharError):
        char.trip([(-30.0, True), (30.0, True)])


def probes(levels, low, high):
    """Both probes at each level, right inside [low, high], stuck high outside."""
    rows = []
    for cm in levels:
        right = low <= cm <= high
        rows.append((cm, 1, True))
        rows.append((cm, -1, not right))
    return rows


def test_cm_range_known_and_order_free():
    levels = [0.6, 0.0, 0.3, 0.45, 0.375, 0.3375, 1.2, 0.9, 1.05, 1.125]
    rows = probes(levels, 0.35, 1.1)
    low, high = char.cm_range(rows, 0.6)
    assert low == pytest.approx(0.5 * (0.3375 + 0.375))
    assert high == pytest.approx(0.5 * (1.05 + 1.125))
    random.Random(3).shuffle(rows)
    assert char.cm_range(rows, 0.6) == (low, high)


def test_cm_range_reaches_rails():
    rows = probes([0.6, 0.0, 1.2], 0.0, 1.2)
    assert char.cm_range(rows, 0.6) == (0.0, 1.2)


def test_cm_range_centre_wrong_fails():
    with pytest.raises(CharError):
        char.cm_range(probes([0.6, 0.0, 1.2], 0.7, 1.2), 0.6)


def test_cm_range_pass_beyond_fail_fails():
    rows = probes([0.6, 0.3, 0.1], 0.0, 1.2)
    rows = [(cm, sign, (not high) if cm == 0.3 and sign < 0 else high) for cm, sign, high in rows]
    with pytest.raises(CharError):
        char.cm_range(rows, 0.6)


def test_cm_range_missing_probe_fails():
    rows = probes([0.6, 0.3], 0.0, 1.2)[:-1]
    with pytest.raises(CharError):
        char.cm_range(rows, 0.6)


# ----------------------------------------------------------------------------
# Logs and inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "# only a comment\n", "1.0 2.0\n", "1.0 x 3.0\n",
                                  "1.0 inf 3.0\n"])
def test_read_trials_garbled_fails(tmp_path, text):
    path = tmp_path / "trials.txt"
    path.write_text(text)
    with pytest.raises(CharError):
        char.read_trials(path, 3)


def test_read_trials_missing_fails(tmp_path):
    with pytest.raises(CharError):
        char.read_trials(tmp_path / "none.txt", 3)


def test_characterise_without_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dutydet a b c d e f g\n.ends\n")
    with pytest.raises(CharError):
        char.characterise(tmp_path / "missing.spice", netlist, tmp_path / "run", 1.2)


# ----------------------------------------------------------------------------
# Comparator searches on a stand-in detector
# ----------------------------------------------------------------------------

STAND_IN_MODELS = """* stand-in devices for the synchroniser input
.param vdd=1.2
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
Cg g s 1f
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
Cg g s 1f
.ends
"""


def stand_in(tmp_path, trip_mv, low_v, high_v, output="v(vdd)"):
    """Files for a detector that decides high above trip_mv inside a common-mode window."""
    header = tmp_path / "header.spice"
    header.write_text(STAND_IN_MODELS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt dutydet ckp ckn det_clk det_swap det_out vdd vss\n"
        f"Bdec det_out vss V = ((v(ckp) - v(ckn)) > {trip_mv * 1e-3:g}) && "
        f"((v(ckp) + v(ckn)) > {2 * low_v:g}) && ((v(ckp) + v(ckn)) < {2 * high_v:g})"
        f" ? {output} : 0\n"
        "Rdec det_out vss 1meg\n"
        ".ends\n")
    return header, netlist


@needs_ngspice
@pytest.mark.parametrize("trip_mv, low_v, high_v", [(7.0, 0.30, 1.00), (-11.0, 0.45, 0.90)])
def test_comparator_searches_known(tmp_path, trip_mv, low_v, high_v):
    header, netlist = stand_in(tmp_path, trip_mv, low_v, high_v)
    offset, cm_low, cm_high = char._comparator(tmp_path / "run", header, netlist, VDD)
    assert offset == pytest.approx(trip_mv, abs=2 * char.OFFSET_SPAN_MV / 2 ** char.BISECTIONS)
    assert cm_low == pytest.approx(low_v, abs=0.005)
    assert cm_high == pytest.approx(high_v, abs=0.005)


@needs_ngspice
def test_comparator_without_a_logic_level_fails(tmp_path):
    header, netlist = stand_in(tmp_path, 7.0, 0.30, 1.00, output="0.5 * v(vdd)")
    with pytest.raises(CharError):
        char._comparator(tmp_path / "run", header, netlist, VDD)
