# ----------------------------------------------------------------------------
# test_driver_wake_post.py    driver wake-up measurements on known currents
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("driver_wake_post",
                                              ROOT / "benches" / "driver_wake_post.py")
driver_wake_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver_wake_post)

from txmeas import MeasureError  # noqa: E402

VDD = 1.2
STEP = 0.2e-9
STOP = 400e-9
T_EN = 5.0e-9
EDGE = 50e-12
ENABLE_MID = T_EN + EDGE / 2
TO_BAND = math.log(50)  # time constants to come within 2 % of an exponential's end
CPU_TEXT = "pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n"


def times():
    # The edge's corners are time points, as ngspice puts breakpoints there
    return np.union1d(np.arange(0.0, STOP + STEP / 2, STEP), [T_EN, T_EN + EDGE])


def enable(t):
    return np.interp(t, [0.0, T_EN, T_EN + EDGE, STOP], [0.0, 0.0, VDD, VDD])


def wake(t, final, tau):
    """A current that rises from zero at en_drv's mid point with one time constant."""
    return np.where(t > ENABLE_MID, final * (1.0 - np.exp(-(t - ENABLE_MID) / tau)), 0.0)


def write_run(path, driver=(6.2e-3, 4e-9), predriver=(2.0e-3, 2e-9)):
    t = times()
    drive = wake(t, *driver)
    pre = wake(t, *predriver)
    # Sources deliver current, so ngspice reads them negative; the far end takes 48 %
    columns = [enable(t), np.full_like(t, VDD), -0.52 * drive, -0.48 * drive, -pre]
    table = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(path, table, fmt="%.10e")


def write_bench(folder, pre0=None, pre7=None):
    write_run(folder / "wake_pre0.txt", **(pre0 or {}))
    write_run(folder / "wake_pre7.txt", **(pre7 or {"driver": (7.3e-3, 7e-9),
                                                     "predriver": (3.0e-3, 6e-9)}))
    (folder / "ngspice_cpu.txt").write_text(CPU_TEXT)


# ----------------------------------------------------------------------------
# en_drv's rise
# ----------------------------------------------------------------------------

def test_rise_time_known_answer():
    t = times()
    assert driver_wake_post.rise_time(t, enable(t), VDD / 2) == pytest.approx(ENABLE_MID, abs=1e-13)


def test_rise_time_takes_the_first_rise():
    t = times()
    v = enable(t) - np.interp(t, [0, 100e-9, 100.1e-9, 200e-9, 200.1e-9, STOP],
                              [0, 0, VDD, VDD, 0, 0])
    assert driver_wake_post.rise_time(t, v, VDD / 2) == pytest.approx(ENABLE_MID, abs=1e-13)


def test_rise_time_fails_high_from_the_start():
    t = times()
    with pytest.raises(MeasureError):
        driver_wake_post.rise_time(t, np.full_like(t, VDD), VDD / 2)


def test_rise_time_fails_without_a_rise():
    t = times()
    with pytest.raises(MeasureError):
        driver_wake_post.rise_time(t, np.zeros_like(t), VDD / 2)


# ----------------------------------------------------------------------------
# Final value and settle time
# ----------------------------------------------------------------------------

def test_final_mean_known_answer():
    # A ramp of 1 mA a microsecond averages to its value 20 ns before the end
    t = times()
    current = 1e-3 * t / 1e-6
    assert driver_wake_post.final_mean(t, current) == pytest.approx(1e-3 * 0.38, rel=1e-9)


def test_final_mean_needs_a_run_longer_than_the_tail():
    t = np.linspace(0.0, 30e-9, 151)
    with pytest.raises(MeasureError):
        driver_wake_post.final_mean(t, np.ones_like(t))


@pytest.mark.parametrize("tau", [3e-9, 7e-9])
def test_settle_time_known_answer(tau):
    t = times()
    settled, final = driver_wake_post.settle_time(t, wake(t, 5e-3, tau), ENABLE_MID)
    assert settled - ENABLE_MID == pytest.approx(TO_BAND * tau, abs=0.02e-9)
    assert final == pytest.approx(5e-3, rel=1e-6)


def test_settle_time_takes_the_last_exit():
    # Settled at 20 ns, then 5 % high from 60 to 80 ns: it counts from 80 ns
    t = times()
    current = np.where(t > 20e-9, 4e-3, 0.0)
    current = np.where((t > 60e-9) & (t < 80e-9), 4.2e-3, current)
    settled, _ = driver_wake_post.settle_time(t, current, ENABLE_MID)
    assert settled == pytest.approx(80e-9, abs=STEP)


def test_settle_time_reads_low_and_high_alike():
    # An overshoot that decays settles where the undershoot of a mirror image would
    t = times()
    low = wake(t, 5e-3, 4e-9)
    high = np.where(t > ENABLE_MID, 2 * 5e-3 - low, 0.0)
    settled_low, _ = driver_wake_post.settle_time(t, low, ENABLE_MID)
    settled_high, _ = driver_wake_post.settle_time(t, high, ENABLE_MID)
    assert settled_high == pytest.approx(settled_low, abs=0.02e-9)


def test_settle_time_fails_when_already_settled():
    t = times()
    with pytest.raises(MeasureError):
        driver_wake_post.settle_time(t, np.full_like(t, 5e-3), ENABLE_MID)


def test_settle_time_fails_without_settling():
    t = times()
    with pytest.raises(MeasureError):
        driver_wake_post.settle_time(t, 5e-3 * t / STOP, ENABLE_MID)


def test_settle_time_fails_when_settling_in_the_tail():
    t = times()
    current = np.where(t > STOP - 20e-9, 5e-3, 1e-3)
    current[0] = 0.0
    with pytest.raises(MeasureError):
        driver_wake_post.settle_time(t, current, ENABLE_MID)


def test_settle_time_fails_on_a_negative_current():
    t = times()
    with pytest.raises(MeasureError):
        driver_wake_post.settle_time(t, -wake(t, 5e-3, 4e-9), ENABLE_MID)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_measure_known_answer(tmp_path):
    write_bench(tmp_path)
    results = driver_wake_post.measure(tmp_path)
    assert results["pre0_driver_ns"] == pytest.approx(TO_BAND * 4, abs=0.02)
    assert results["pre0_predriver_ns"] == pytest.approx(TO_BAND * 2, abs=0.02)
    assert results["pre7_driver_ns"] == pytest.approx(TO_BAND * 7, abs=0.02)
    assert results["pre7_predriver_ns"] == pytest.approx(TO_BAND * 6, abs=0.02)
    assert results["pre0_driver_ma"] == pytest.approx(6.2, rel=1e-6)
    assert results["pre7_predriver_ma"] == pytest.approx(3.0, rel=1e-6)
    assert results["ready_wait_ns"] == pytest.approx(102.4)
    assert results["wake_ns"] == pytest.approx(TO_BAND * 7, abs=0.02)
    assert results["margin_ns"] == pytest.approx(102.4 - TO_BAND * 7, abs=0.02)


def test_measure_worse_pre_code_in_either_run(tmp_path):
    slow = {"driver": (7.3e-3, 9e-9), "predriver": (3.0e-3, 2e-9)}
    fast = {"driver": (6.2e-3, 3e-9), "predriver": (2.0e-3, 2e-9)}
    write_bench(tmp_path, pre0=slow, pre7=fast)
    assert driver_wake_post.measure(tmp_path)["wake_ns"] == pytest.approx(TO_BAND * 9, abs=0.02)
    write_bench(tmp_path, pre0=fast, pre7=slow)
    assert driver_wake_post.measure(tmp_path)["wake_ns"] == pytest.approx(TO_BAND * 9, abs=0.02)


def test_measure_slower_predriver_is_judged(tmp_path):
    late = {"driver": (7.3e-3, 3e-9), "predriver": (3.0e-3, 8e-9)}
    write_bench(tmp_path, pre0=late, pre7=late)
    results = driver_wake_post.measure(tmp_path)
    assert results["wake_ns"] == pytest.approx(TO_BAND * 8, abs=0.02)
    assert results["margin_ns"] == pytest.approx(102.4 - TO_BAND * 8, abs=0.02)


def test_measure_negative_margin(tmp_path):
    # A tail that takes 30 ns a time constant misses the 102.4 ns wait
    slow = {"driver": (7.3e-3, 30e-9), "predriver": (3.0e-3, 2e-9)}
    write_bench(tmp_path, pre7=slow)
    assert driver_wake_post.measure(tmp_path)["margin_ns"] == pytest.approx(
        102.4 - TO_BAND * 30, abs=0.05)


def test_measure_fails_on_a_varying_supply_column(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "wake_pre7.txt"
    table = np.loadtxt(path)
    table[100, 3] = 1.1
    np.savetxt(path, table, fmt="%.10e")
    with pytest.raises(MeasureError):
        driver_wake_post.measure(tmp_path)


@pytest.mark.parametrize("name", ["wake_pre0.txt", "wake_pre7.txt", "ngspice_cpu.txt"])
def test_main_fails_on_missing_file(tmp_path, monkeypatch, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_wake_post.main() != 0


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "wake_pre7.txt").write_text("0 0 0 1.2 0 0\ntimestep too small\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_wake_post.main() != 0


def test_main_fails_on_too_few_columns(tmp_path, monkeypatch):
    write_bench(tmp_path)
    path = tmp_path / "wake_pre0.txt"
    np.savetxt(path, np.loadtxt(path)[:, :8], fmt="%.10e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_wake_post.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_wake_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("pre0_driver_ns", "pre7_driver_ns", "pre0_predriver_ns", "pre7_predriver_ns",
                 "wake_ns", "ready_wait_ns", "margin_ns"):
        assert f"{name} = " in printed
    assert "cpu_s = 13.00\n" in printed
