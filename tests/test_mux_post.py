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
STOP = 52e-9
LATENCY = 12
DELAY = 60e-12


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


def wave_table(main_lag=LATENCY, post_extra=1, swing=0.65, held=None, flip=None):
    """Columns in the order of mux_post.wave_names(), scale per vector."""
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    sent = mux_post.word_bits(mux_post.WORDS)
    if flip is not None:
        sent = list(sent)
        sent[flip] ^= 1
    start = mux_post.RELEASE + DELAY
    main = [0] * main_lag + sent
    post = [0] * (main_lag + post_extra) + sent
    columns = {"ckp": clock(t), "ck312": ck312(t), "rst": np.zeros_like(t),
               "vsrc": np.full_like(t, 0.3)}
    for bit in range(8):
        columns[f"w{bit}"] = word_trace(t, bit)
    columns["main_p"], columns["main_n"] = stream(t, main, start, swing)
    columns["post_p"], columns["post_n"] = stream(t, post, start, swing)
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
