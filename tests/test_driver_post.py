# ----------------------------------------------------------------------------
# test_driver_post.py    driver bench measurements on known waveforms
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("driver_post", ROOT / "benches" / "driver_post.py")
driver_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver_post)

from txmeas import MeasureError  # noqa: E402

UI = 400e-12
STOP = 9.2e-9
RAMP = 80e-12
EDGE = 4.4e-9


def levels(t, delay):
    """The bench pattern as +-1, first rising at one UI, edges delay after each bit boundary."""
    first = int(np.floor((t.min() - delay) / UI)) - 2
    last = int(np.ceil((t.max() - delay) / UI)) + 2
    knots, values = [], []
    for n in range(first, last):
        level = 1.0 if 1 <= n % 10 <= 5 else -1.0
        start = n * UI + delay
        knots += [start + RAMP / 2, start + UI - RAMP / 2]
        values += [level, level]
    return np.interp(t, knots, values)


def two_tap(main, post, delay=150e-12, step=5e-12):
    """Main tap less the post tap one UI later, as the driver sums them."""
    t = np.arange(0.0, STOP + step / 2, step)
    return t, main * levels(t, delay) - post * levels(t, delay + UI)


def write_wave(path, t, vdiff, common=1.0):
    table = np.column_stack([t, vdiff, t, common + vdiff / 2, t, common - vdiff / 2])
    np.savetxt(path, table, fmt="%.10e")


def write_codes(folder, main=0.2, delay=150e-12):
    for code in range(16):
        t, v = two_tap(main, main * code / 32, delay)
        write_wave(folder / f"wave_code{code:02d}.txt", t, v)


# ----------------------------------------------------------------------------
# Output delay
# ----------------------------------------------------------------------------

def test_delay_known_answer():
    t, v = two_tap(0.2, 0.0, delay=137e-12)
    assert driver_post.output_delay(t, v, EDGE) == pytest.approx(137e-12, abs=2e-12)


def test_delay_with_post_tap():
    # The held post level moves the zero crossing up the ramp by post/main
    # of its half width, 18 ps earlier here.
    t, v = two_tap(0.2, 0.09, delay=211e-12)
    expected = 211e-12 - 0.09 / 0.2 * RAMP / 2
    assert driver_post.output_delay(t, v, EDGE) == pytest.approx(expected, abs=2e-12)


def test_delay_needs_two_crossings():
    t = np.linspace(0.0, STOP, 1000)
    with pytest.raises(MeasureError):
        driver_post.output_delay(t, np.full_like(t, 0.2), 4e-9)


def test_delay_rejects_scattered_crossings():
    t = np.linspace(0.0, STOP, 2561)
    v = np.sin(2 * np.pi * t / 1.3e-9)
    with pytest.raises(MeasureError):
        driver_post.output_delay(t, v, EDGE)


# ----------------------------------------------------------------------------
# Steady amplitude
# ----------------------------------------------------------------------------

def test_steady_amplitude_known_answer():
    # Transition bits reach 0.25 V, steady bits 0.15 V
    t, v = two_tap(0.2, 0.05, delay=150e-12)
    pattern = driver_post.PATTERN * 2
    amplitude = driver_post.steady_amplitude(t, v, driver_post.LEAD + 150e-12 + UI / 2, UI, pattern)
    assert amplitude == pytest.approx(0.15, abs=1e-6)


def test_steady_amplitude_needs_a_run():
    t, v = two_tap(0.2, 0.0)
    with pytest.raises(MeasureError):
        driver_post.steady_amplitude(t, v, 4.35e-9, UI, [0, 1, 0, 1, 1, 0])


# ----------------------------------------------------------------------------
# Least level
# ----------------------------------------------------------------------------

def test_least_level_either_output():
    t = np.linspace(0.0, 10e-9, 11)
    high = np.full(11, 0.86)
    low = np.full(11, 0.83)
    assert driver_post.least_level(t, low, high, 4e-9) == pytest.approx(0.83)
    assert driver_post.least_level(t, high, low, 4e-9) == pytest.approx(0.83)


def test_least_level_skips_start_up():
    t = np.linspace(0.0, 10e-9, 11)
    outp = np.full(11, 0.9)
    outp[1] = 0.5
    assert driver_post.least_level(t, outp, np.full(11, 1.0), 4e-9) == pytest.approx(0.9)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_measure_known_answer(tmp_path):
    write_codes(tmp_path)
    results = driver_post.measure(tmp_path)

    expected_max = 20 * math.log10((1 + 15 / 32) / (1 - 15 / 32))
    assert results["deemph_max_db"] == pytest.approx(expected_max, abs=0.01)
    assert results["deemph_zero_db"] == pytest.approx(0.0, abs=0.01)
    step_first = 20 * math.log10((1 + 1 / 32) / (1 - 1 / 32))
    step_last = expected_max - 20 * math.log10((1 + 14 / 32) / (1 - 14 / 32))
    assert results["deemph_step_min_db"] == pytest.approx(step_first, abs=0.01)
    assert results["deemph_step_max_db"] == pytest.approx(step_last, abs=0.01)
    assert results["amplitude_mv"] == pytest.approx(200.0, abs=0.1)
    assert results["vlow_min_v"] == pytest.approx(1.0 - 0.2 * (1 + 15 / 32) / 2, abs=1e-4)


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    write_codes(tmp_path)
    (tmp_path / "wave_code07.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    write_codes(tmp_path)
    (tmp_path / "wave_code03.txt").write_text("1e-12 0.1 1e-12\nsegmentation fault\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("deemph_max_db", "deemph_zero_db", "deemph_step_max_db",
                 "deemph_step_min_db", "vlow_min_v", "amplitude_mv"):
        assert f"{name} = " in printed
    assert "cpu_s = 13.00\n" in printed


def test_main_fails_without_cpu_time(tmp_path, monkeypatch):
    write_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0
