# ----------------------------------------------------------------------------
# test_return_loss_post.py    return loss figures over both end swing codes
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("return_loss_post",
                                              ROOT / "benches" / "return_loss_post.py")
return_loss_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(return_loss_post)

from txmeas import MeasureError  # noqa: E402

FREQ = np.linspace(10e6, 5e9, 500)


def write_run(folder, code, ohms, farads=0.0):
    """An ac run of R in parallel with C across the pair, as wrdata writes it."""
    z = ohms / (1 + 2j * math.pi * FREQ * ohms * farads)
    table = np.column_stack([FREQ, z.real, z.imag])
    np.savetxt(folder / f"rl_zdiff_swing{code:02d}.txt", table, fmt="%.12e")


def matched(ohms):
    return -20 * math.log10(abs((ohms - 100) / (ohms + 100)))


def test_known_answer(tmp_path):
    write_run(tmp_path, 0, 110.0)
    write_run(tmp_path, 15, 120.0)
    results = return_loss_post.measure(tmp_path)
    assert results["rl_min_swing0_db"] == pytest.approx(matched(110.0), abs=1e-6)
    assert results["rl_min_swing15_db"] == pytest.approx(matched(120.0), abs=1e-6)
    assert results["rl_min_db"] == pytest.approx(matched(120.0), abs=1e-6)


@pytest.mark.parametrize("worse", [0, 15])
def test_worse_code_in_either_place(tmp_path, worse):
    # The shunt capacitance makes the band edge the worst point of each run
    better = 15 - worse
    write_run(tmp_path, worse, 100.0, 0.3e-12)
    write_run(tmp_path, better, 100.0, 0.2e-12)
    results = return_loss_post.measure(tmp_path)
    assert results["rl_min_db"] == pytest.approx(results[f"rl_min_swing{worse}_db"])
    assert results["rl_min_db"] < results[f"rl_min_swing{better}_db"] - 3
    assert results["rl_min_freq_hz"] == pytest.approx(1.25e9, rel=5e-3)
    assert results["rl_min_to_5g_freq_hz"] == pytest.approx(FREQ[-1])
    assert results["rl_min_to_5g_db"] < results["rl_min_db"]


def test_band_and_wide_figures_may_come_from_different_codes(tmp_path):
    # Code 0 is worse in band (resistive mismatch), code 15 above it (capacitance)
    write_run(tmp_path, 0, 130.0)
    write_run(tmp_path, 15, 100.0, 0.15e-12)
    results = return_loss_post.measure(tmp_path)
    assert results["rl_min_db"] == pytest.approx(matched(130.0), abs=1e-6)
    capacitive = 100.0 / (1 + 2j * math.pi * FREQ[-1] * 100.0 * 0.15e-12)
    expected = -20 * math.log10(abs((capacitive - 100) / (capacitive + 100)))
    assert results["rl_min_to_5g_db"] == pytest.approx(expected, rel=1e-6)


def test_missing_code_fails(tmp_path, monkeypatch):
    write_run(tmp_path, 0, 110.0)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 12\nstime_ticks = 1\nclk_tck = 100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert return_loss_post.main() != 0


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, 0, 110.0)
    (tmp_path / "rl_zdiff_swing15.txt").write_text("1e7 100.0\n2e7 nan 0.0\n")
    with pytest.raises(MeasureError):
        return_loss_post.measure(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0, 110.0)
    write_run(tmp_path, 15, 120.0)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 12\nstime_ticks = 1\nclk_tck = 100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert return_loss_post.main() == 0
    printed = capsys.readouterr().out
    assert "rl_min_db = " in printed and "cpu_s = 0.13" in printed
