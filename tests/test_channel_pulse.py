# ----------------------------------------------------------------------------
# test_channel_pulse.py    channel transient pulse against FFT of S21
# ----------------------------------------------------------------------------

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from channel import decks, response  # noqa: E402
from txmeas import MeasureError  # noqa: E402


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("channel_pulse")
    decks.run(run_dir, decks.deck_text(loss=False))
    return run_dir


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("short_pulse")
    decks.run(run_dir, decks.deck_text(decks.SHORT, loss=False))
    return run_dir


def copy_run(source, target):
    for name in (decks.FILES["pulse_ac"], decks.FILES["pulse_tran"]):
        shutil.copy(source / name, target / name)


# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

def test_transient_pulse_matches_inverse_fft(channel_run):
    error, cursor, time_error, tran, fft = decks.compare_pulse(channel_run)
    assert error <= response.PULSE_TOLERANCE, f"{cursor} differs by {error:.2%} of the peak"
    assert time_error <= response.PEAK_TIME_TOLERANCE

    # A lossy channel spreads the pulse: a main cursor and decaying post-cursors
    assert 0 < tran["post"][2] < tran["post"][1] < tran["post"][0] < tran["peak"] < 0.5
    assert tran["t_peak"] > decks.PULSE_DELAY + 1.5e-9


def test_short_channel_pulse_matches_inverse_fft(short_run, channel_run):
    error, cursor, time_error, tran, _ = decks.compare_pulse(short_run)
    assert error <= response.PULSE_TOLERANCE, f"{cursor} differs by {error:.2%} of the peak"
    assert time_error <= response.PEAK_TIME_TOLERANCE

    # Less loss: a higher peak, smaller post-cursors, and the delay of 170 mm less stripline
    _, _, _, long_tran, _ = decks.compare_pulse(channel_run)
    assert tran["peak"] > 1.3 * long_tran["peak"]
    assert tran["post"][0] < 0.5 * long_tran["post"][0]
    assert long_tran["t_peak"] - tran["t_peak"] == pytest.approx(1.15e-9, abs=0.1e-9)


def rewrite_transient(run_dir, change):
    path = run_dir / decks.FILES["pulse_tran"]
    table = np.loadtxt(path)
    np.savetxt(path, change(table), fmt="%.9e")


def test_scaled_transient_is_caught(tmp_path, channel_run):
    copy_run(channel_run, tmp_path)
    rewrite_transient(tmp_path, lambda table: table * [1.0, 1.03, 1.03])
    error, cursor, _, _, _ = decks.compare_pulse(tmp_path)
    assert error > response.PULSE_TOLERANCE
    assert cursor == "peak"


def test_shifted_transient_is_caught(tmp_path, channel_run):
    copy_run(channel_run, tmp_path)
    rewrite_transient(tmp_path, lambda table: table + [5e-12, 0.0, 0.0])
    _, _, time_error, _, _ = decks.compare_pulse(tmp_path)
    assert time_error == pytest.approx(5e-12, abs=0.1e-12)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pulse_ac", "pulse_tran"])
def test_missing_result_fails(tmp_path, channel_run, name):
    copy_run(channel_run, tmp_path)
    (tmp_path / decks.FILES[name]).unlink()
    with pytest.raises(MeasureError):
        decks.compare_pulse(tmp_path)


@pytest.mark.parametrize("name", ["pulse_ac", "pulse_tran"])
def test_garbled_result_fails(tmp_path, channel_run, name):
    copy_run(channel_run, tmp_path)
    path = tmp_path / decks.FILES[name]
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = "garbled\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError):
        decks.compare_pulse(tmp_path)


def test_truncated_transient_fails(tmp_path, channel_run):
    copy_run(channel_run, tmp_path)
    path = tmp_path / decks.FILES["pulse_tran"]
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 4]))
    with pytest.raises(MeasureError):
        decks.compare_pulse(tmp_path)


def test_failed_simulation_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt channel inp inn outp outn\nXp inp outp lossless_line\n.ends channel\n")
    with pytest.raises(MeasureError):
        decks.run(tmp_path, decks.deck_text(broken, loss=False))
