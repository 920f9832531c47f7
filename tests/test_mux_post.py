# ----------------------------------------------------------------------------
# test_mux_post.py    mux bench measurements on known waveforms
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mux_post.py"
SPEC = importlib.util.spec_from_file_location("mux_post", SCRIPT)
mux_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mux_post)

from txmeas import MeasureError  # noqa: E402

VDD = 1.2
STEP = 10e-12
STOP = mux_post.START + 52e-9
LATENCY = 12
DELAY = 60e-12
PRE_DELAY = 70e-12
PRE_SWING = 0.5

# The main stream holds zeros from bit 0 to 31 and the post stream to bit
# 32, so boundaries 25 to 28 are hand-overs between equal bits after STEADY.
QUIET = 26

# Clock edges of cka and ckb, 0 to VDD in RAMP, the rising one LEAD ahead
RAMP = 40e-12
LEAD = 22e-12
ON_CURRENT = 2.5e-3
OFF_CURRENT = 1e-6


# ----------------------------------------------------------------------------
# Synthetic bench waveform
# ----------------------------------------------------------------------------

def clock(t):
    phase = np.mod(t, mux_post.PERIOD)
    return np.where(phase < mux_post.UI, VDD, 0.0)


def core_clock(t, late, lead=LEAD, ramp=RAMP):
    """cka (late=False) or ckb (late=True), each rising lead before the other falls."""
    shifted = t - (mux_post.UI if late else 0.0)
    phase = np.mod(shifted + lead, mux_post.PERIOD) - lead
    rise = np.clip((phase + lead) / ramp, 0.0, 1.0)
    fall = np.clip(1.0 - (phase - mux_post.UI) / ramp, 0.0, 1.0)
    return VDD * np.minimum(rise, fall)


def stream(t, bits, first, swing, period=mux_post.UI):
    """CML pair carrying bits[k] in the period that starts at first + k*period."""
    index = np.floor((t - first) / period).astype(int)
    valid = (index >= 0) & (index < len(bits))
    value = np.zeros_like(t)
    value[valid] = np.array(bits)[index[valid]]
    return VDD - swing * (1 - value), VDD - swing * value


def reset(t, release=mux_post.RELEASE):
    return np.where(t < release, VDD, 0.0)


def ck312(t):
    """312.5 MHz, falling 1.6 ns after each word change, as the serialiser runs."""
    phase = np.mod(t - (mux_post.WORD_START - 0.1e-9), mux_post.WORD_PERIOD)
    return np.where((phase < 1.7e-9) & (t > mux_post.RELEASE), VDD, 0.0)


def word_trace(t, bit):
    value = np.zeros_like(t)
    for k, word in enumerate(mux_post.WORDS):
        start = mux_post.WORD_START + k * mux_post.WORD_PERIOD
        value[t >= start] = VDD * ((word >> bit) & 1)
    return value


def dip(t, p, n, centre, depth, width=40e-12):
    """Lift the low side of a pair by a triangle of depth, centred at centre."""
    bump = depth * np.clip(1.0 - np.abs(t - centre) / width, 0.0, None)
    low = p < n
    return np.where(low, p + bump, p), np.where(low, n, n + bump)


def wave_table(case="high", main_lag=LATENCY, post_extra=1, pre_extra=-1, swing=0.65,
               held=None, flip=None, dips=None, pre_dips=None, kicks=None, swings=None,
               lead=LEAD, pre_skew=0.0, current=None):
    """Columns in the order of mux_post.wave_names(), scale per vector.

    With case "low" the pre core is gated: its clocks sit at 0, its latches
    and outputs at VDD. dips and pre_dips map a core to (boundary, depth) and
    drop the MUX or pre-driver output towards zero at that bit boundary.
    kicks maps a column to (time, height) above VDD. swings maps a core to
    its own swing, lead a core to its clock lead.
    """
    t = np.arange(mux_post.START, STOP + STEP / 2, STEP)
    sent = mux_post.word_bits(mux_post.WORDS)
    if flip is not None:
        sent = list(sent)
        sent[flip] ^= 1
    start = mux_post.RELEASE + DELAY
    bits = {"main": [0] * main_lag + sent,
            "post": [0] * (main_lag + post_extra) + sent,
            "pre": [0] * (main_lag + pre_extra) + sent}
    skew = {"main": 0.0, "post": 0.0, "pre": pre_skew}
    running = mux_post.CASES[case][1]
    swings = swings or {}
    leads = lead if isinstance(lead, dict) else {core: lead for core in mux_post.CORES}
    columns = {"ckp": clock(t), "ck312": ck312(t), "rst": reset(t),
               "vsrc": np.full_like(t, 0.3), "vddm": np.full_like(t, VDD),
               "vddc": np.full_like(t, VDD)}
    if current is None:
        current = ON_CURRENT if case == "high" else OFF_CURRENT
    columns["ipre"] = np.full_like(t, current)
    for bit in range(8):
        columns[f"w{bit}"] = word_trace(t, bit)
    for core in mux_post.CORES:
        level = swings.get(core, swing)
        if core in running:
            columns[f"{core}_p"], columns[f"{core}_n"] = stream(
                t, bits[core], start + skew[core], level)
            columns[f"d{core}_p"], columns[f"d{core}_n"] = stream(
                t, bits[core], start + skew[core] + PRE_DELAY, PRE_SWING)
            columns[mux_post.clock_name(core, "a")] = core_clock(t, False, leads[core])
            columns[mux_post.clock_name(core, "b")] = core_clock(t, True, leads[core])
        else:
            for name in (f"{core}_p", f"{core}_n", f"d{core}_p", f"d{core}_n"):
                columns[name] = np.full_like(t, VDD)
            for phase in "ab":
                columns[mux_post.clock_name(core, phase)] = np.zeros_like(t)
    for core, (boundary, depth) in (dips or {}).items():
        centre = start + boundary * mux_post.UI
        columns[f"{core}_p"], columns[f"{core}_n"] = dip(
            t, columns[f"{core}_p"], columns[f"{core}_n"], centre, depth)
    for core, (boundary, depth) in (pre_dips or {}).items():
        centre = start + PRE_DELAY + boundary * mux_post.UI
        columns[f"d{core}_p"], columns[f"d{core}_n"] = dip(
            t, columns[f"d{core}_p"], columns[f"d{core}_n"], centre, depth)
    for core in mux_post.CORES:
        for latch in range(1, 6):
            if core not in running:
                for side in "pn":
                    columns[mux_post.latch_name(core, latch, side)] = np.full_like(t, VDD)
                continue
            pattern = [1, 0, 0, 1, 1, 1, 1, 1, 1, 0] * 20
            p, n = stream(t, pattern, DELAY, swings.get(core, swing), mux_post.PERIOD)
            if held is not None:
                # Shrink the level once the run of equal bits is long
                index = np.floor((t - DELAY) / mux_post.PERIOD).astype(int) % 10
                shrink = (index >= 7) & (index <= 8)
                p = np.where(shrink & (p < VDD - 1e-9), VDD - held, p)
                n = np.where(shrink & (n < VDD - 1e-9), VDD - held, n)
            columns[mux_post.latch_name(core, latch, "p")] = p
            columns[mux_post.latch_name(core, latch, "n")] = n
    for name, (time, height) in (kicks or {}).items():
        spike = height * np.clip(1.0 - np.abs(t - time) / 30e-12, 0.0, None)
        columns[name] = np.where(spike > 0.0, np.maximum(columns[name], VDD + spike),
                                 columns[name])
    return t, columns


def write_wave(path, t, columns, names=None):
    names = mux_post.wave_names() if names is None else names
    table = np.column_stack([x for name in names for x in (t, columns[name])])
    np.savetxt(path, table, fmt="%.9e")


def write_case(folder, case="high", **options):
    t, columns = wave_table(case, **options)
    write_wave(Path(folder) / mux_post.CASES[case][0], t, columns)


def write_bench(folder, high=None, low=None):
    write_case(folder, "high", **(high or {}))
    write_case(folder, "low", **(low or {}))


def measure_case(folder, case="high", **options):
    write_case(folder, case, **options)
    return mux_post.measure_case(Path(folder) / mux_post.CASES[case][0],
                                 mux_post.CASES[case][1])


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def test_held_levels_known_answer():
    diff = [0.6] * 6 + [-0.5] * 5 + [0.7]
    assert list(mux_post.held_levels(diff)) == pytest.approx([0.6, 0.6, 0.5])


def test_held_levels_short_runs_give_none():
    assert len(mux_post.held_levels([0.6, -0.6] * 10)) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_swing_figures_pick_the_worst_in_either_order(order):
    small = [0.60, -0.56] * 6 + [0.58] * 6
    large = [0.70, -0.74] * 6 + [0.66] * 6
    series = [("a", small), ("b", large)]
    if order:
        series.reverse()
    least, greatest, held = mux_post.swing_figures(dict(series))
    assert least == pytest.approx(0.56)
    assert greatest == pytest.approx(0.74)
    assert held == pytest.approx(0.58)


def test_swing_figures_without_runs_fail():
    with pytest.raises(MeasureError):
        mux_post.swing_figures({"a": [0.6, -0.6] * 10})


def test_lone_one_known_answer():
    bits = [1, 0, 1] + [0] * 9 + [1] + [0] * 9 + [1]
    assert mux_post.lone_one(bits) == 12


def test_lone_one_missing_fails():
    with pytest.raises(MeasureError):
        mux_post.lone_one([0, 1] * 20)


def test_edges_known_answer():
    t = np.linspace(0.0, 1e-9, 101)
    v = t / 1e-9
    assert mux_post.edges(t, v, 0.25, True) == pytest.approx([0.25e-9])
    assert len(mux_post.edges(t, v, 0.25, False)) == 0


def test_clock_edges_known_answer():
    t = np.arange(0.0, 20e-9, 5e-12)
    rises, falls = mux_post.clock_edges(t, clock(t), 1e-9)
    assert rises[0] == pytest.approx(1.6e-9, abs=5e-12)
    assert falls[0] == pytest.approx(1.2e-9, abs=5e-12)


def test_clock_edges_wrong_rate_fails():
    t = np.arange(0.0, 40e-9, 5e-12)
    slow = np.where(np.mod(t, 1.6e-9) < 0.8e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        mux_post.clock_edges(t, slow, 1e-9)
    with pytest.raises(MeasureError):
        mux_post.clock_edges(t, np.zeros_like(t), 1e-9)


def test_levels_outside_the_wave_fail():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mux_post.levels(t, t, t, np.array([2e-9]))


def bit_wave(bits, level=0.6, ui=1e-9, rise=50e-12):
    """Differential wave with bit k in [k*ui, (k+1)*ui), edges at k*ui + 0.1*ui."""
    t = np.arange(0.0, len(bits) * ui, 5e-12)
    target = level * (2 * np.array(bits) - 1)
    index = np.clip(np.floor((t - 0.1 * ui) / ui).astype(int), 0, len(bits) - 1)
    previous = target[np.clip(index - 1, 0, None)]
    fraction = np.clip((t - 0.1 * ui - index * ui) / rise, 0.0, 1.0)
    v = previous + (target[index] - previous) * fraction
    ends = (np.arange(len(bits)) + 1) * ui - 20e-12
    return t, v, ends[:-1]


def test_handover_dips_known_answer():
    bits = [1, 1, 1, 0, 0, 1]
    t, v, ends = bit_wave(bits)
    # 0.1 V towards zero at the second hand-over of ones and the one of zeros
    v = v - 0.1 * np.clip(1.0 - np.abs(t - 2.1e-9) / 40e-12, 0.0, None)
    v = v + 0.15 * np.clip(1.0 - np.abs(t - 4.1e-9) / 40e-12, 0.0, None)
    settled, dips = mux_post.handover_dips(t, v, ends)
    assert settled == pytest.approx([0.6, 0.6, 0.6])
    assert dips == pytest.approx([0.0, 0.1, 0.15], abs=1e-9)


def test_handover_dips_ignore_overshoot_and_bit_changes():
    bits = [0, 0, 1, 1, 1]
    t, v, ends = bit_wave(bits)
    # Away from zero at the hand-over of zeros, towards zero after a bit
    # change and at the hand-over of ones
    v = v - 0.2 * np.clip(1.0 - np.abs(t - 1.1e-9) / 40e-12, 0.0, None)
    v = v - 0.4 * np.clip(1.0 - np.abs(t - 2.4e-9) / 40e-12, 0.0, None)
    v = v - 0.3 * np.clip(1.0 - np.abs(t - 3.1e-9) / 40e-12, 0.0, None)
    settled, dips = mux_post.handover_dips(t, v, ends)
    assert len(dips) == 2
    assert dips[0] == pytest.approx(0.0, abs=1e-9)
    assert dips[1] == pytest.approx(0.3, abs=1e-9)


def test_handover_dips_bad_ends_fail():
    t, v, ends = bit_wave([1, 1, 1])
    with pytest.raises(MeasureError):
        mux_post.handover_dips(t, v, ends[::-1])
    with pytest.raises(MeasureError):
        mux_post.handover_dips(t, v, [ends[0], 5e-9])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_dip_in_either_order(order):
    count = mux_post.LEAST_HANDOVERS
    deep = (np.full(count, 0.6), np.array([0.12] + [0.0] * (count - 1)))
    narrow = (np.full(count, 0.4), np.array([0.0] * (count - 1) + [0.1]))
    series = [("deep", deep), ("narrow", narrow)]
    if order:
        series.reverse()
    worst_v, worst_pct = mux_post.worst_dip(dict(series))
    assert worst_v == pytest.approx(0.12)
    assert worst_pct == pytest.approx(25.0)


def test_worst_dip_too_few_handovers_fail():
    few = mux_post.LEAST_HANDOVERS - 1
    with pytest.raises(MeasureError):
        mux_post.worst_dip({"a": (np.full(few, 0.6), np.zeros(few))})
    with pytest.raises(MeasureError):
        mux_post.worst_dip({})


def test_stage_delay_known_answer():
    bits = [0, 1] * 10
    t, v, _ = bit_wave(bits, ui=0.4e-9)
    later = np.interp(t - 70e-12, t, v)
    assert mux_post.stage_delay(t, v, later, 0.0) == pytest.approx(70e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        mux_post.stage_delay(t, later, v, 0.0)


def test_stage_delay_inverted_fails():
    t, v, _ = bit_wave([0, 0, 1, 1] * 5, ui=0.4e-9)
    with pytest.raises(MeasureError):
        mux_post.stage_delay(t, v, -np.interp(t - 70e-12, t, v), 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_kick_in_either_order(order):
    t = np.linspace(0.0, 10e-9, 1001)
    high = np.where(np.abs(t - 6e-9) < 1e-11, VDD + 0.12, VDD)
    low = np.where(np.abs(t - 7e-9) < 1e-11, VDD + 0.05, VDD - 0.6)
    early = np.where(t < 1e-9, VDD + 0.3, VDD)
    outputs = [high, low, early] if order == 0 else [early, low, high]
    supply = np.full_like(t, VDD)
    assert mux_post.kick(t, outputs, supply, 2e-9) == pytest.approx(0.12)
    assert mux_post.kick(t, outputs, supply + 0.06, 2e-9) == pytest.approx(0.06)


def test_kick_below_the_supply_is_negative():
    t = np.linspace(0.0, 10e-9, 101)
    assert mux_post.kick(t, [np.full_like(t, VDD - 0.1)], np.full_like(t, VDD), 0.0) == \
        pytest.approx(-0.1)


def test_kick_without_samples_fails():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mux_post.kick(t, [np.full_like(t, VDD)], np.full_like(t, VDD), 20e-9)
    with pytest.raises(MeasureError):
        mux_post.kick(t, [], np.full_like(t, VDD), 0.0)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_overlap_known_answer():
    t = np.arange(0.0, 20e-9, 1e-12)
    cka, ckb = core_clock(t, False), core_clock(t, True)
    assert mux_post.overlap(t, cka, ckb, VDD / 2, 1e-9) == pytest.approx(LEAD, abs=0.5e-12)
    # At 0.9 V the rising clock crosses late and the falling one early
    assert mux_post.overlap(t, cka, ckb, 0.9, 1e-9) == pytest.approx(LEAD - RAMP / 2, abs=0.5e-12)


def test_overlap_gap_is_negative():
    t = np.arange(0.0, 20e-9, 1e-12)
    cka, ckb = core_clock(t, False, lead=-15e-12), core_clock(t, True, lead=-15e-12)
    assert mux_post.overlap(t, cka, ckb, VDD / 2, 1e-9) == pytest.approx(-15e-12, abs=0.5e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_averages_both_hand_overs(order):
    # cka rises 30 ps before ckb falls, ckb rises 10 ps before cka falls
    t = np.arange(0.0, 20e-9, 1e-12)
    cka = core_clock(t, False, lead=30e-12)
    ckb = core_clock(t, True, lead=10e-12)
    if order:
        cka, ckb = ckb, cka
    assert mux_post.overlap(t, cka, ckb, VDD / 2, 1e-9) == pytest.approx(20e-12, abs=0.5e-12)


def test_overlap_stopped_clock_fails():
    t = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        mux_post.overlap(t, core_clock(t, False), np.zeros_like(t), VDD / 2, 1e-9)
    with pytest.raises(MeasureError):
        mux_post.overlap(t, core_clock(t, False), core_clock(t, True), VDD / 2, 19e-9)


def test_mean_current_known_answer():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, 0.0, 2e-3)
    assert mux_post.mean_current(t, current, 5e-9) == pytest.approx(2e-3)
    assert mux_post.mean_current(t, current, 0.0) == pytest.approx(1e-3, rel=1e-2)
    with pytest.raises(MeasureError):
        mux_post.mean_current(t, current, 11e-9)


@pytest.mark.parametrize("values, target, answer", [
    ([1, 2], 1, 2), ([2, 1], 1, 2), ([1, 0], 1, 0), ([1, 1], 1, 1), ([0, 3], 1, 3)])
def test_farthest_in_either_order(values, target, answer):
    assert mux_post.farthest(values, target) == answer


def test_farthest_empty_fails():
    with pytest.raises(MeasureError):
        mux_post.farthest([], 1)


# ----------------------------------------------------------------------------
# One analysis
# ----------------------------------------------------------------------------

def test_case_known_answer(tmp_path):
    figures = measure_case(tmp_path)
    assert figures["swing_min_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["held_min_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["errors"] == 0
    assert figures["post_offset_bits"] == 1
    assert figures["pre_offset_bits"] == 1
    assert figures["pre_lead_ps"] == pytest.approx(400.0, abs=1.0)
    assert figures["handover_dip_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pre_dip_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["kick_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ipre_a"] == pytest.approx(ON_CURRENT)
    for core in mux_post.CORES:
        assert figures[f"{core}_overlap_mid_ps"] == pytest.approx(1e12 * LEAD, abs=0.5)
        assert figures[f"{core}_overlap_09_ps"] == pytest.approx(1e12 * (LEAD - RAMP / 2), abs=0.5)
        assert figures[f"{core}_held_v"] == pytest.approx(0.65, abs=1e-6)
        assert figures[f"{core}_mux_dip_pct"] == pytest.approx(0.0, abs=1e-6)


def test_case_low_leaves_the_pre_core_out(tmp_path):
    figures = measure_case(tmp_path, "low")
    assert figures["post_offset_bits"] == 1
    assert figures["pre_clock_peak_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ipre_a"] == pytest.approx(OFF_CURRENT)
    assert "pre_offset_bits" not in figures
    assert "pre_overlap_mid_ps" not in figures


def test_case_low_reads_a_running_pre_clock(tmp_path):
    t, columns = wave_table("low")
    columns[mux_post.clock_name("pre", "b")] = core_clock(t, True)
    write_wave(tmp_path / mux_post.CASES["low"][0], t, columns)
    figures = mux_post.measure_case(tmp_path / mux_post.CASES["low"][0], ("main", "post"))
    assert figures["pre_clock_peak_v"] == pytest.approx(VDD, abs=1e-6)


@pytest.mark.parametrize("lead", [{"main": 22e-12, "post": 30e-12, "pre": 14e-12},
                                  {"main": 14e-12, "post": 22e-12, "pre": 30e-12}])
def test_case_overlap_per_core(tmp_path, lead):
    figures = measure_case(tmp_path, lead=lead)
    for core, value in lead.items():
        assert figures[f"{core}_overlap_mid_ps"] == pytest.approx(1e12 * value, abs=0.5)


@pytest.mark.parametrize("pre_extra, offset", [(-1, 1), (0, 0), (-2, 2), (1, -1)])
def test_case_pre_offset(tmp_path, pre_extra, offset):
    figures = measure_case(tmp_path, pre_extra=pre_extra)
    assert figures["pre_offset_bits"] == offset
    assert figures["pre_lead_ps"] == pytest.approx(1e12 * offset * mux_post.UI, abs=1.0)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_case_pre_lead_follows_its_skew(tmp_path, skew):
    # A pre stream that leaves later leads main by less
    figures = measure_case(tmp_path, pre_skew=skew)
    assert figures["pre_lead_ps"] == pytest.approx(1e12 * (mux_post.UI - skew), abs=1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_case_handover_dips(tmp_path, order):
    cores = ["main", "pre"] if order == 0 else ["pre", "main"]
    dips = {cores[0]: (QUIET, 0.1), cores[1]: (QUIET - 1, 0.13)}
    pre_dips = {cores[0]: (QUIET, 0.04), cores[1]: (QUIET - 1, 0.02)}
    figures = measure_case(tmp_path, dips=dips, pre_dips=pre_dips)
    assert figures["handover_dip_v"] == pytest.approx(0.13, abs=2e-3)
    assert figures["handover_dip_pct"] == pytest.approx(100 * 0.13 / 0.65, abs=0.3)
    assert figures["pre_dip_v"] == pytest.approx(0.04, abs=2e-3)
    assert figures["pre_dip_pct"] == pytest.approx(100 * 0.04 / PRE_SWING, abs=0.3)
    assert figures[f"{cores[1]}_mux_dip_pct"] == pytest.approx(100 * 0.13 / 0.65, abs=0.3)
    assert figures[f"{cores[0]}_mux_dip_pct"] == pytest.approx(100 * 0.1 / 0.65, abs=0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_case_kick(tmp_path, order):
    latch = mux_post.latch_name("post", 4, "n")
    # main_n is the high side while the main stream holds zeros
    at = mux_post.START
    kicks = {latch: (at + 14.0e-9, 0.12), "main_n": (at + 15.0e-9, 0.03),
             mux_post.latch_name("main", 1, "p"): (at + 5.0e-9, 0.4)}
    if order:
        kicks[latch], kicks["main_n"] = (at + 14.0e-9, 0.03), (at + 15.0e-9, 0.12)
    assert measure_case(tmp_path, kicks=kicks)["kick_v"] == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("supply, core, kick", [("vddm", "post", 0.15), ("vddc", "pre", 0.15),
                                                ("vddc", "post", 0.1), ("vddm", "pre", 0.1)])
def test_case_kick_against_each_core_supply(tmp_path, supply, core, kick):
    t, columns = wave_table(kicks={mux_post.latch_name(core, 2, "p"):
                                   (mux_post.START + 20e-9, 0.1)})
    columns[supply] = np.full_like(t, VDD - 0.05)
    path = tmp_path / mux_post.CASES["high"][0]
    write_wave(path, t, columns)
    figures = mux_post.measure_case(path, mux_post.CORES)
    assert figures["kick_v"] == pytest.approx(kick, abs=1e-6)


def test_case_predriver_stuck_fails(tmp_path):
    t, columns = wave_table()
    columns["dpre_p"] = columns["dpre_n"] = np.full_like(t, VDD)
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


def test_case_stopped_pre_clock_fails(tmp_path):
    t, columns = wave_table()
    columns[mux_post.clock_name("pre", "a")] = np.zeros_like(t)
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


@pytest.mark.parametrize("post_extra", [0, 2])
def test_case_post_offset(tmp_path, post_extra):
    assert measure_case(tmp_path, post_extra=post_extra)["post_offset_bits"] == post_extra


def test_case_counts_a_wrong_bit(tmp_path):
    # The flipped bit reaches all three cores
    assert measure_case(tmp_path, flip=60)["errors"] == 3
    assert measure_case(tmp_path, "low", flip=60)["errors"] == 2


def test_case_finds_the_clamped_held_level(tmp_path):
    figures = measure_case(tmp_path, held=0.5)
    assert figures["held_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.65, abs=1e-6)


@pytest.mark.parametrize("swings", [{"main": 0.60, "post": 0.65, "pre": 0.70},
                                    {"main": 0.70, "post": 0.65, "pre": 0.60}])
def test_case_held_level_per_core(tmp_path, swings):
    figures = measure_case(tmp_path, swings=swings)
    for core, swing in swings.items():
        assert figures[f"{core}_held_v"] == pytest.approx(swing, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.60, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.70, abs=1e-6)


def test_case_wrong_words_fail(tmp_path):
    t, columns = wave_table()
    columns["w3"] = np.zeros_like(t)
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


def test_case_load_edge_near_a_word_change_fails(tmp_path):
    t, columns = wave_table()
    columns["ck312"] = ck312(t - 1.5e-9)
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


@pytest.mark.parametrize("release", [4.2e-9, mux_post.RELEASE + 0.8e-9, None])
def test_case_reset_release_elsewhere_fails(tmp_path, release):
    # A deck without its preamble, one released a cycle late, and one never released
    t, columns = wave_table()
    columns["rst"] = reset(t, np.inf if release is None else release)
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns)
    with pytest.raises(MeasureError, match="rst falls"):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


def test_deck_preamble_is_start():
    # The release and word times hold only for a preamble of whole clock cycles
    deck = (ROOT / "benches" / "mux.sp").read_text()
    found = re.findall(r"^\.param start=([0-9.]+)n\s*$", deck, re.MULTILINE)
    assert len(found) == 1
    assert float(found[0]) * 1e-9 == pytest.approx(mux_post.START, rel=1e-9)
    cycles = mux_post.START / mux_post.PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_case_missing_column_fails(tmp_path):
    t, columns = wave_table()
    names = mux_post.wave_names()[:-1]
    write_wave(tmp_path / mux_post.CASES["high"][0], t, columns, names)
    with pytest.raises(MeasureError):
        mux_post.measure_case(tmp_path / mux_post.CASES["high"][0], mux_post.CORES)


# ----------------------------------------------------------------------------
# Both analyses
# ----------------------------------------------------------------------------

def test_measure_known_answer(tmp_path):
    write_bench(tmp_path)
    figures = mux_post.measure(tmp_path)
    assert figures["swing_min_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["errors"] == 0
    assert figures["post_offset_bits"] == 1
    assert figures["pre_offset_bits"] == 1
    assert figures["pre_off_current_pct"] == pytest.approx(100 * OFF_CURRENT / ON_CURRENT)
    assert figures["low_pre_clock_peak_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["high_pre_overlap_mid_ps"] == pytest.approx(1e12 * LEAD, abs=0.5)
    assert figures["low_main_overlap_09_ps"] == pytest.approx(1e12 * (LEAD - RAMP / 2), abs=0.5)
    assert "low_pre_overlap_mid_ps" not in figures


@pytest.mark.parametrize("order", [0, 1])
def test_measure_worst_of_both_analyses(tmp_path, order):
    weak = {"swing": 0.58, "held": 0.56, "kicks": {"post_n": (mux_post.START + 15e-9, 0.2)}}
    strong = {"swing": 0.70, "kicks": {"main_n": (mux_post.START + 15e-9, 0.05)}}
    high, low = (weak, strong) if order == 0 else (strong, weak)
    write_bench(tmp_path, high, low)
    figures = mux_post.measure(tmp_path)
    assert figures["swing_min_v"] == pytest.approx(0.56, abs=1e-6)
    assert figures["held_min_v"] == pytest.approx(0.56, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.70, abs=1e-6)
    assert figures["kick_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_measure_deepest_dip_of_both_analyses(tmp_path, order):
    deep = {"dips": {"post": (QUIET, 0.13)}, "pre_dips": {"main": (QUIET, 0.04)}}
    shallow = {"dips": {"main": (QUIET, 0.05)}, "pre_dips": {"post": (QUIET, 0.01)}}
    high, low = (deep, shallow) if order == 0 else (shallow, deep)
    write_bench(tmp_path, high, low)
    figures = mux_post.measure(tmp_path)
    assert figures["handover_dip_pct"] == pytest.approx(100 * 0.13 / 0.65, abs=0.3)
    assert figures["pre_dip_pct"] == pytest.approx(100 * 0.04 / PRE_SWING, abs=0.3)


@pytest.mark.parametrize("high, low, offset", [(1, 2, 2), (2, 1, 2), (1, 0, 0), (0, 1, 0)])
def test_measure_post_offset_of_both_analyses(tmp_path, high, low, offset):
    write_bench(tmp_path, {"post_extra": high}, {"post_extra": low})
    assert mux_post.measure(tmp_path)["post_offset_bits"] == offset


def test_measure_adds_errors_of_both_analyses(tmp_path):
    write_bench(tmp_path, {"flip": 60}, {"flip": 61})
    figures = mux_post.measure(tmp_path)
    assert figures["errors"] == 5
    assert figures["high_errors"] == 3
    assert figures["low_errors"] == 2


@pytest.mark.parametrize("off", [1e-6, 5e-5])
def test_measure_off_current(tmp_path, off):
    write_bench(tmp_path, {"current": 2e-3}, {"current": off})
    assert mux_post.measure(tmp_path)["pre_off_current_pct"] == pytest.approx(100 * off / 2e-3)


def test_measure_pre_core_not_running_fails(tmp_path):
    write_bench(tmp_path, {"current": 1e-5})
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path)


@pytest.mark.parametrize("case", ["high", "low"])
def test_measure_missing_analysis_fails(tmp_path, case):
    write_bench(tmp_path)
    (tmp_path / mux_post.CASES[case][0]).unlink()
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path)


def test_measure_short_low_analysis_fails(tmp_path):
    write_bench(tmp_path)
    t, columns = wave_table("low")
    keep = t < mux_post.STEADY + 10 * mux_post.PERIOD
    write_wave(tmp_path / mux_post.CASES["low"][0], t[keep],
               {name: column[keep] for name, column in columns.items()})
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path)


def test_script_fails_without_wave(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_fails_on_garbled_wave(tmp_path):
    write_bench(tmp_path)
    (tmp_path / mux_post.CASES["low"][0]).write_text("0 1 2\n1e-9 nan 3\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


CPU_TEXT = "pid = 4242\nutime_ticks = 31234\nstime_ticks = 66\nclk_tck = 100\n"


def test_main_prints_figures_and_cpu_time(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text(CPU_TEXT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mux_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("swing_min_v", "held_min_v", "errors", "post_offset_bits", "kick_v",
                 "pre_offset_bits", "pre_off_current_pct", "high_pre_lead_ps",
                 "high_main_overlap_mid_ps", "low_post_overlap_09_ps", "low_main_held_v",
                 "high_pre_mux_dip_pct"):
        assert f"\n{name} = " in "\n" + printed
    assert printed.endswith("cpu_s = 313.00\n")


@pytest.mark.parametrize("text", [None, "pid = 4242\nutime_ticks = 31234\n"])
def test_main_fails_without_cpu_time(tmp_path, monkeypatch, text):
    write_bench(tmp_path)
    if text is not None:
        (tmp_path / "ngspice_cpu.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mux_post.main() != 0
