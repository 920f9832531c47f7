# ----------------------------------------------------------------------------
# test_mux_post.py    mux bench measurements on known waveforms
# ----------------------------------------------------------------------------

import importlib.util
import os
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


# ----------------------------------------------------------------------------
# Synthetic bench waveform
# ----------------------------------------------------------------------------

def clock(t):
    phase = np.mod(t, mux_post.PERIOD)
    return np.where(phase < mux_post.UI, VDD, 0.0)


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


def wave_table(main_lag=LATENCY, post_extra=1, swing=0.65, held=None, flip=None,
               dips=None, pre_dips=None, kicks=None):
    """Columns in the order of mux_post.wave_names(), scale per vector.

    dips and pre_dips map a core to (boundary, depth) and drop the MUX or
    pre-driver output towards zero at that bit boundary. kicks maps a column
    to (time, height) above VDD.
    """
    t = np.arange(mux_post.START, STOP + STEP / 2, STEP)
    sent = mux_post.word_bits(mux_post.WORDS)
    if flip is not None:
        sent = list(sent)
        sent[flip] ^= 1
    start = mux_post.RELEASE + DELAY
    main = [0] * main_lag + sent
    post = [0] * (main_lag + post_extra) + sent
    columns = {"ckp": clock(t), "ck312": ck312(t), "rst": reset(t),
               "vsrc": np.full_like(t, 0.3), "vddm": np.full_like(t, VDD)}
    for bit in range(8):
        columns[f"w{bit}"] = word_trace(t, bit)
    columns["main_p"], columns["main_n"] = stream(t, main, start, swing)
    columns["post_p"], columns["post_n"] = stream(t, post, start, swing)
    columns["dmain_p"], columns["dmain_n"] = stream(t, main, start + PRE_DELAY, PRE_SWING)
    columns["dpost_p"], columns["dpost_n"] = stream(t, post, start + PRE_DELAY, PRE_SWING)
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
            pattern = [1, 0, 0, 1, 1, 1, 1, 1, 1, 0] * 20
            p, n = stream(t, pattern, DELAY, swing, mux_post.PERIOD)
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

def test_measure_known_answer(tmp_path):
    t, columns = wave_table()
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    figures = mux_post.measure(tmp_path / mux_post.WAVE)
    assert figures["swing_min_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["held_min_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["errors"] == 0
    assert figures["post_offset_bits"] == 1
    assert figures["handover_dip_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pre_dip_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["kick_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_measure_handover_dips(tmp_path, order):
    cores = ["main", "post"] if order == 0 else ["post", "main"]
    dips = {cores[0]: (QUIET, 0.1), cores[1]: (QUIET + 1, 0.13)}
    pre_dips = {cores[0]: (QUIET, 0.04), cores[1]: (QUIET + 1, 0.02)}
    t, columns = wave_table(dips=dips, pre_dips=pre_dips)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    figures = mux_post.measure(tmp_path / mux_post.WAVE)
    assert figures["handover_dip_v"] == pytest.approx(0.13, abs=2e-3)
    assert figures["handover_dip_pct"] == pytest.approx(100 * 0.13 / 0.65, abs=0.3)
    assert figures["pre_dip_v"] == pytest.approx(0.04, abs=2e-3)
    assert figures["pre_dip_pct"] == pytest.approx(100 * 0.04 / PRE_SWING, abs=0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_measure_kick(tmp_path, order):
    latch = mux_post.latch_name("post", 4, "n")
    # main_n is the high side while the main stream holds zeros
    at = mux_post.START
    kicks = {latch: (at + 14.0e-9, 0.12), "main_n": (at + 15.0e-9, 0.03),
             mux_post.latch_name("main", 1, "p"): (at + 5.0e-9, 0.4)}
    if order:
        kicks[latch], kicks["main_n"] = (at + 14.0e-9, 0.03), (at + 15.0e-9, 0.12)
    t, columns = wave_table(kicks=kicks)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    assert mux_post.measure(tmp_path / mux_post.WAVE)["kick_v"] == pytest.approx(0.12, abs=1e-6)


def test_measure_kick_against_the_mux_supply(tmp_path):
    t, columns = wave_table(kicks={mux_post.latch_name("post", 2, "p"):
                                   (mux_post.START + 20e-9, 0.1)})
    columns["vddm"] = np.full_like(t, VDD - 0.05)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    assert mux_post.measure(tmp_path / mux_post.WAVE)["kick_v"] == pytest.approx(0.15, abs=1e-6)


def test_measure_predriver_stuck_fails(tmp_path):
    t, columns = wave_table()
    columns["dpost_p"] = columns["dpost_n"] = np.full_like(t, VDD)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path / mux_post.WAVE)


def test_measure_post_two_late(tmp_path):
    t, columns = wave_table(post_extra=2)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    assert mux_post.measure(tmp_path / mux_post.WAVE)["post_offset_bits"] == 2


def test_measure_post_early(tmp_path):
    t, columns = wave_table(post_extra=0)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    assert mux_post.measure(tmp_path / mux_post.WAVE)["post_offset_bits"] == 0


def test_measure_counts_a_wrong_bit(tmp_path):
    t, columns = wave_table(flip=60)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    # The flipped bit reaches both cores
    assert mux_post.measure(tmp_path / mux_post.WAVE)["errors"] == 2


def test_measure_finds_the_clamped_held_level(tmp_path):
    t, columns = wave_table(held=0.5)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    figures = mux_post.measure(tmp_path / mux_post.WAVE)
    assert figures["held_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["swing_max_v"] == pytest.approx(0.65, abs=1e-6)


def test_measure_wrong_words_fail(tmp_path):
    t, columns = wave_table()
    columns["w3"] = np.zeros_like(t)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path / mux_post.WAVE)


def test_measure_load_edge_near_a_word_change_fails(tmp_path):
    t, columns = wave_table()
    columns["ck312"] = ck312(t - 1.5e-9)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path / mux_post.WAVE)


@pytest.mark.parametrize("release", [4.2e-9, mux_post.RELEASE + 0.8e-9, None])
def test_measure_reset_release_elsewhere_fails(tmp_path, release):
    # A deck without its preamble, one released a cycle late, and one never released
    t, columns = wave_table()
    columns["rst"] = reset(t, np.inf if release is None else release)
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    with pytest.raises(MeasureError, match="rst falls"):
        mux_post.measure(tmp_path / mux_post.WAVE)


def test_measure_missing_column_fails(tmp_path):
    t, columns = wave_table()
    names = mux_post.wave_names()[:-1]
    write_wave(tmp_path / mux_post.WAVE, t, columns, names)
    with pytest.raises(MeasureError):
        mux_post.measure(tmp_path / mux_post.WAVE)


def test_script_fails_without_wave(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_fails_on_garbled_wave(tmp_path):
    (tmp_path / mux_post.WAVE).write_text("0 1 2\n1e-9 nan 3\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


CPU_TEXT = "pid = 4242\nutime_ticks = 31234\nstime_ticks = 66\nclk_tck = 100\n"


def test_main_prints_figures_and_cpu_time(tmp_path, monkeypatch, capsys):
    t, columns = wave_table()
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    (tmp_path / "ngspice_cpu.txt").write_text(CPU_TEXT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mux_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("swing_min_v", "held_min_v", "errors", "post_offset_bits", "kick_v"):
        assert f"{name} = " in printed
    assert printed.endswith("cpu_s = 313.00\n")


@pytest.mark.parametrize("text", [None, "pid = 4242\nutime_ticks = 31234\n"])
def test_main_fails_without_cpu_time(tmp_path, monkeypatch, text):
    t, columns = wave_table()
    write_wave(tmp_path / mux_post.WAVE, t, columns)
    if text is not None:
        (tmp_path / "ngspice_cpu.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mux_post.main() != 0
