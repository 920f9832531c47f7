# ----------------------------------------------------------------------------
# test_mux_alone_post.py    MUX-alone swing on known latch levels
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mux_alone_post.py"
SPEC = importlib.util.spec_from_file_location("mux_alone_post", SCRIPT)
mux_alone_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mux_alone_post)

from txmeas import MeasureError  # noqa: E402

HALF = 400e-12
FIRST_EDGE = 237.5e-12
SETTLE = 100e-12           # outputs change this long after each ckp edge
STOP = 31e-9
STEP = 5e-12
HIGH, LOW = 0.65, -0.70

# ============================================================================
# Synthetic bench output
# ============================================================================


def clock(t):
    """ckp from 0 to 1.2 V, rising at FIRST_EDGE and every 800 ps after."""
    phase = np.mod(t - FIRST_EDGE, 2 * HALF)
    return np.where(phase < HALF, 1.2, 0.0)


def half_cycle(t):
    """Index of the half cycle that each time falls in, counted from the outputs' change."""
    return np.floor((t - FIRST_EDGE - SETTLE) / HALF).astype(int)


def base_levels(count):
    """Ten high half cycles then ten low, so every output holds runs of both levels."""
    return np.array([HIGH if (j // 10) % 2 == 0 else LOW for j in range(count)])


def sample_half(edge):
    """Half cycle read by the sample that ends at ckp edge number edge."""
    return edge - 1


def bench(changes=None):
    """Time, ckp and every output; changes maps (output, half cycle) to a level."""
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    index = np.clip(half_cycle(t), 0, None)
    count = int(index.max()) + 1
    columns = {"ckp": clock(t)}
    for name in mux_alone_post.wave_names()[1:]:
        levels = base_levels(count)
        for (output, half), level in (changes or {}).items():
            if output == name:
                levels[half] = level
        columns[name] = levels[index]
    return t, columns


def write(path, t, columns, names=None):
    names = names or mux_alone_post.wave_names()
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in np.column_stack([t] + [columns[name] for name in names]):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(tmp_path, changes=None):
    t, columns = bench(changes)
    path = tmp_path / mux_alone_post.WAVE
    write(path, t, columns)
    return mux_alone_post.measure(path)


# Edges in the settled part, sampled by latches 1, 3 and 5 (rising) or 2 and 4
# (falling); even edges are rising.
RISE_EDGE, FALL_EDGE = 40, 41

# ============================================================================
# Known answers
# ============================================================================


def test_clean_levels(tmp_path):
    figures = run(tmp_path)
    assert figures["swing_min_v"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["swing_min_main_v"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["swing_min_post_v"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["swing_min_pre_v"] == pytest.approx(HIGH, abs=1e-6)


def test_low_side_magnitude(tmp_path):
    # A low side of -0.31 V must read as 0.31 V, never -0.31 or 0.62
    figures = run(tmp_path, {("main3", sample_half(RISE_EDGE + 20)): -0.31})
    assert figures["swing_min_main_v"] == pytest.approx(0.31, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.31, abs=1e-6)
    assert figures["swing_min_post_v"] == pytest.approx(HIGH, abs=1e-6)


def test_falling_edge_latch(tmp_path):
    figures = run(tmp_path, {("post4", sample_half(FALL_EDGE)): 0.42})
    assert figures["swing_min_post_v"] == pytest.approx(0.42, abs=1e-6)
    assert figures["swing_min_main_v"] == pytest.approx(HIGH, abs=1e-6)


def test_selector_sampled_on_both_edges(tmp_path):
    for edge in (RISE_EDGE, FALL_EDGE):
        figures = run(tmp_path, {("mainout", sample_half(edge)): 0.47})
        assert figures["swing_min_main_v"] == pytest.approx(0.47, abs=1e-6)


def test_level_between_samples_is_ignored(tmp_path):
    # Latch 1 is read only at rising edges, so a dip before a falling edge
    # falls outside its hold phase.
    figures = run(tmp_path, {("main1", sample_half(FALL_EDGE)): 0.05})
    assert figures["swing_min_main_v"] == pytest.approx(HIGH, abs=1e-6)


def test_start_up_is_ignored(tmp_path):
    figures = run(tmp_path, {("post1", sample_half(4)): 0.02})
    assert figures["swing_min_post_v"] == pytest.approx(HIGH, abs=1e-6)


# ============================================================================
# Worst picks in both orders
# ============================================================================


@pytest.mark.parametrize("main, post, pre", [(0.44, 0.58, 0.61), (0.58, 0.44, 0.61),
                                            (0.61, 0.58, 0.44), (0.44, 0.61, 0.58)])
def test_worst_core(tmp_path, main, post, pre):
    figures = run(tmp_path, {("main2", sample_half(FALL_EDGE)): main,
                             ("post5", sample_half(RISE_EDGE)): -post,
                             ("preout", sample_half(FALL_EDGE)): pre})
    assert figures["swing_min_main_v"] == pytest.approx(main, abs=1e-6)
    assert figures["swing_min_post_v"] == pytest.approx(post, abs=1e-6)
    assert figures["swing_min_pre_v"] == pytest.approx(pre, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(min(main, post, pre), abs=1e-6)


def test_pre_core_latch(tmp_path):
    figures = run(tmp_path, {("pre3", sample_half(RISE_EDGE)): 0.39})
    assert figures["swing_min_pre_v"] == pytest.approx(0.39, abs=1e-6)
    assert figures["swing_min_main_v"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.39, abs=1e-6)


@pytest.mark.parametrize("high, low", [(0.51, 0.63), (0.63, 0.51)])
def test_worst_side(tmp_path, high, low):
    figures = run(tmp_path, {("post3", sample_half(RISE_EDGE)): high,
                             ("post3", sample_half(RISE_EDGE + 20)): -low})
    assert figures["swing_min_post_v"] == pytest.approx(min(high, low), abs=1e-6)


# ============================================================================
# Inputs that must fail
# ============================================================================


def test_one_level_fails():
    with pytest.raises(MeasureError):
        mux_alone_post.side_swing("main1", np.full(20, 0.6))


def test_no_run_fails():
    with pytest.raises(MeasureError):
        mux_alone_post.side_swing("main1", np.array([0.6, -0.6, 0.6] * 6))


def test_stopped_clock_fails(tmp_path):
    t, columns = bench()
    columns["ckp"] = np.full_like(t, 1.2)
    path = tmp_path / mux_alone_post.WAVE
    write(path, t, columns)
    with pytest.raises(MeasureError):
        mux_alone_post.measure(path)


def test_short_run_fails(tmp_path):
    t, columns = bench()
    keep = t < 12e-9
    path = tmp_path / mux_alone_post.WAVE
    write(path, t[keep], {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError):
        mux_alone_post.measure(path)


def test_missing_column_fails(tmp_path):
    t, columns = bench()
    path = tmp_path / mux_alone_post.WAVE
    write(path, t, columns, mux_alone_post.wave_names()[:-1])
    with pytest.raises(MeasureError):
        mux_alone_post.measure(path)


def test_garbled_file_fails(tmp_path):
    t, columns = bench()
    path = tmp_path / mux_alone_post.WAVE
    write(path, t, columns)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        mux_alone_post.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mux_alone_post.measure(tmp_path / "absent.txt")


# ============================================================================
# Script
# ============================================================================


def test_script_prints_figures(tmp_path):
    t, columns = bench({("main4", sample_half(FALL_EDGE)): -0.5})
    write(tmp_path / mux_alone_post.WAVE, t, columns)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "swing_min_v = 0.5\n" in result.stdout
    assert "swing_min_post_v = 0.65\n" in result.stdout
    assert "cpu_s = 13\n" in result.stdout


def test_script_fails_without_cpu_time(tmp_path):
    t, columns = bench({})
    write(tmp_path / mux_alone_post.WAVE, t, columns)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "swing_min_v" not in result.stdout


def test_script_fails_without_wave(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "swing_min_v" not in result.stdout
