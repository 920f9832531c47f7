# ----------------------------------------------------------------------------
# test_clkbuf_check.py    tests of the clkbuf duty measurement
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import clkbuf_check as check  # noqa: E402

VDD = 1.2
PERIOD = 800e-12
STEP = 1e-12


def clock(high, rise=100e-12, fall=100e-12, delay=100e-12, periods=8, vdd=VDD):
    """Trapezoid clock whose high time at vdd/2 is exactly high."""
    points_t, points_v = [0.0], [0.0]
    for k in range(periods):
        start = delay + k * PERIOD
        top = start + rise
        down = start + rise / 2 + high - fall / 2
        points_t += [start, top, down, down + fall]
        points_v += [0.0, vdd, vdd, 0.0]
    t = np.arange(0.0, (periods + 0.5) * PERIOD, STEP)
    return t, np.interp(t, points_t, points_v)


def wave(ckp, ckn, t, core=1.5e-3, term=8e-3):
    return {
        "time": t,
        "v(ckp)": ckp,
        "v(ckn)": ckn,
        "i(vdd)": np.full_like(t, -(core + term)),
        "i(vckp)": np.full_like(t, term / 2),
        "i(vckn)": np.full_like(t, term / 2),
    }


# ---- duty ------------------------------------------------------------------

def test_half_periods_known_duty():
    t, v = clock(360e-12)
    high, low = check.half_periods(t, v, VDD)
    assert high == pytest.approx(360e-12, abs=0.5e-12)
    assert low == pytest.approx(440e-12, abs=0.5e-12)


def test_difference_sign_follows_duty():
    t, short = clock(360e-12)
    _, long = clock(440e-12)
    fig_short = check.figures(wave(short, VDD - short, t), VDD)
    fig_long = check.figures(wave(long, VDD - long, t), VDD)
    assert fig_short["ckp_diff_ps"] == pytest.approx(-80, abs=1)
    assert fig_long["ckp_diff_ps"] == pytest.approx(80, abs=1)
    assert fig_short["ckn_diff_ps"] == pytest.approx(80, abs=1)
    assert fig_short["ckp_duty_pct"] == pytest.approx(45, abs=0.1)


def test_common_part_of_both_outputs():
    t, short = clock(360e-12)
    fig = check.figures(wave(short, VDD - short, t), VDD)
    assert fig["common_ps"] == pytest.approx(0, abs=1)
    assert fig["tap_ps"] == pytest.approx(-80, abs=1)
    # both outputs high for 360 ps: not complements, all of it is common
    _, late = clock(360e-12, delay=500e-12)
    fig = check.figures(wave(short, late, t), VDD)
    assert fig["common_ps"] == pytest.approx(-80, abs=1)
    assert fig["tap_ps"] == pytest.approx(0, abs=1)


def test_unequal_edges_keep_duty():
    t, v = clock(400e-12, rise=50e-12, fall=150e-12)
    high, low = check.half_periods(t, v, VDD)
    assert high - low == pytest.approx(0, abs=1e-12)


# ---- edges and skew --------------------------------------------------------

def test_transition_times_by_direction():
    t, v = clock(400e-12, rise=100e-12, fall=50e-12)
    assert check.transition_time(t, v, VDD, True) == pytest.approx(60e-12, abs=1e-12)
    assert check.transition_time(t, v, VDD, False) == pytest.approx(30e-12, abs=1e-12)


@pytest.mark.parametrize("first, second", [(5e-12, 9e-12), (9e-12, 5e-12)])
def test_skew_picks_worse_edge_pair(first, second):
    # ckn falls `first` after ckp rises and rises `second` after ckp falls
    t, ckp = clock(400e-12)
    _, ckn_fall = clock(400e-12, delay=100e-12 + first)
    _, ckn_rise = clock(400e-12, delay=100e-12 + second)
    rising_half = (t % PERIOD) < 500e-12
    ckn = np.where(rising_half, VDD - ckn_fall, VDD - ckn_rise)
    assert check.skew(t, ckp, ckn, VDD) == pytest.approx(max(first, second), abs=0.5e-12)


def test_skew_sign():
    t, ckp = clock(400e-12)
    _, early = clock(400e-12, delay=90e-12)
    assert check.skew(t, ckp, VDD - early, VDD) == pytest.approx(-10e-12, abs=0.5e-12)


# ---- current ---------------------------------------------------------------

def test_supply_leaves_out_termination():
    t, v = clock(400e-12)
    fig = check.figures(wave(v, VDD - v, t, core=1.5e-3, term=8e-3), VDD)
    assert fig["supply_ma"] == pytest.approx(1.5, abs=1e-3)


# ---- setting choice --------------------------------------------------------

@pytest.mark.parametrize("low, high, expected", [(-3.0, 2.0, 11), (3.0, -2.0, 11), (-2.0, 3.0, 10), (2.0, -2.0, 10)])
def test_best_setting_both_orders(low, high, expected):
    diffs = {setting: 20.0 * (setting - 10.5) for setting in range(64)}
    diffs[10], diffs[11] = low, high
    assert check.best_setting(diffs) == expected


@pytest.mark.parametrize("left, right", [(7.0, 9.0), (9.0, 7.0)])
def test_trim_step_takes_larger_neighbour(left, right):
    diffs = {9: -left, 10: 0.0, 11: right}
    assert check.trim_step(diffs, 10) == pytest.approx(9.0)
    assert check.trim_step(diffs, 11) == pytest.approx(right)


@pytest.mark.parametrize("bottom, top, expected", [(-128.0, 100.0, 100.0), (-100.0, 128.0, 100.0)])
def test_duty_reach_takes_shorter_side(bottom, top, expected):
    diffs = {setting: 4.0 * (setting - 32) for setting in range(64)}
    diffs[0], diffs[63] = bottom, top
    assert check.duty_reach(diffs) == pytest.approx(expected / 1600 * 100)


def test_steps_are_signed():
    diffs = {0: 0.0, 1: 5.0, 2: 3.0}
    assert check.steps(diffs) == [5.0, -2.0]


def test_code_steps_skip_the_half_step():
    diffs = {0: 0.0, 1: 5.0, 2: 3.0, 3: 4.0, 4: 10.0}
    assert check.steps(diffs, 2) == [3.0, 7.0]


# ---- whole run folder ------------------------------------------------------

def write_wave(path, t, ckp, ckn):
    w = wave(ckp, ckn, t)
    names = ["time", "v(ckp)", "v(ckn)", "i(vdd)", "i(vckp)", "i(vckn)"]
    rows = np.column_stack([w[n] for n in names])[::4]
    np.savetxt(path, rows, header=" ".join(names), comments=" ")


def fake_run(folder, step_ps=4.0, half_ps=None):
    """Sweep with step_ps a half step, and half_ps on the odd settings."""
    half_ps = step_ps if half_ps is None else half_ps
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(f"title\n.param vdd={VDD}\n")
    for duty, offset in (("0.45", -80.0), ("0.55", 80.0)):
        for setting in range(64):
            code, half = divmod(setting, 2)
            diff = offset + 2 * step_ps * (code - 16) + half * half_ps
            high = (PERIOD + diff * 1e-12) / 2
            t, v = clock(high, periods=5)
            write_wave(folder / f"wave_{duty}_{setting}.txt", t, v, VDD - v)
    t = np.arange(0.0, 4e-9, 4e-12)
    write_wave(folder / "wave_off.txt", t, np.zeros_like(t), np.full_like(t, VDD))


def test_summary_of_known_sweep(tmp_path):
    fake_run(tmp_path)
    out = check.summary(tmp_path)
    assert out["best_0.45"] == 52
    assert out["best_0.55"] == 12
    assert out["residual_0.45"] == pytest.approx(0, abs=1)
    assert out["step_mean_ps"] == pytest.approx(4, abs=0.2)
    assert out["code_step_max_ps"] == pytest.approx(8, abs=0.5)
    assert out["trim_step_0.45"] == pytest.approx(4, abs=0.5)
    assert out["monotonic"]
    assert out["swing_min_v"] == pytest.approx(VDD)
    assert out["range_pct"] == pytest.approx(124 / 16, abs=0.1)
    assert out["half_step_ps"] == pytest.approx(4, abs=0.5)
    assert out["half_ratio"] == pytest.approx(0.5, abs=0.05)
    assert out["mid_error_ps"] == pytest.approx(0, abs=0.5)


def test_full_unit_half_cell_breaks_monotonicity(tmp_path):
    fake_run(tmp_path, step_ps=4.0, half_ps=9.0)
    out = check.summary(tmp_path)
    assert out["half_ratio"] == pytest.approx(9 / 8, abs=0.05)
    assert not out["monotonic"]
    assert out["off_ckp_v"] == pytest.approx(0)
    assert out["off_ckn_v"] == pytest.approx(VDD)


def test_reversed_sweep_is_not_monotonic(tmp_path):
    fake_run(tmp_path, step_ps=-4.0)
    assert not check.summary(tmp_path)["monotonic"]


# ---- bad input -------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(check.WaveError):
        check.read_wave(tmp_path / "wave_0.45_16.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ckp)\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n")
    with pytest.raises(check.WaveError):
        check.read_wave(path)


def test_ragged_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ckp)\n 0 0.1\n 1e-12\n 2e-12 0.3\n")
    with pytest.raises(check.WaveError):
        check.read_wave(path)


def test_flat_output_fails():
    t = np.arange(0.0, 4e-9, 1e-12)
    flat = np.zeros_like(t)
    with pytest.raises(check.WaveError):
        check.figures(wave(flat, flat + VDD, t), VDD)


def test_main_fails_on_incomplete_folder(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "wave_0.55_63.txt").unlink()
    assert check.main(["clkbuf_check", str(tmp_path)]) != 0


def test_main_fails_without_vdd(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "run.sp").write_text("title\n")
    assert check.main(["clkbuf_check", str(tmp_path)]) != 0


# ---- enable ----------------------------------------------------------------

def test_enable_wake_and_parking():
    t, v = clock(400e-12, delay=7e-9 + 100e-12, periods=14)
    span = t < 12e-9
    t = np.concatenate([t[span], np.arange(12e-9, 20e-9, STEP)])
    ckp = np.concatenate([v[span], np.zeros(len(t) - span.sum())])
    figs = check.enable_figures(wave(ckp, VDD - ckp, t), VDD, on=5e-9, off=12e-9)
    assert figs["wake_ns"] == pytest.approx(2.15, abs=0.01)
    assert figs["parked_ckp_max_v"] == pytest.approx(0)
    assert figs["parked_ckn_min_v"] == pytest.approx(VDD)


def test_enable_without_clock_fails():
    t = np.arange(0.0, 20e-9, 10e-12)
    with pytest.raises(check.WaveError):
        check.enable_figures(wave(np.zeros_like(t), np.full_like(t, VDD), t), VDD, on=5e-9, off=12e-9)
