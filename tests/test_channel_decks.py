# ----------------------------------------------------------------------------
# test_channel_decks.py    channel deck runs on known circuits
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from channel import decks, response  # noqa: E402
from txmeas import MeasureError  # noqa: E402

ATTENUATOR = os.path.join(ROOT, "tests", "cases", "channel_attenuator.sp")


@pytest.fixture(scope="module")
def attenuator_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("attenuator")
    decks.run(run_dir, decks.deck_text(ATTENUATOR))
    return run_dir


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_loss_of_half_voltage_pads(attenuator_run):
    f, v_p, v_n = decks.read_ac(attenuator_run / decks.FILES["loss"])
    s21 = response.differential_s21(v_p, v_n, decks.EMF)
    assert response.insertion_loss_db(f, s21, 1.25e9) == pytest.approx(6.0206, abs=1e-4)
    assert response.insertion_loss_db(f, s21, 0.625e9) == pytest.approx(6.0206, abs=1e-4)


def test_delay_of_one_nanosecond_lines(attenuator_run):
    f, v_p, v_n = decks.read_ac(attenuator_run / decks.FILES["loss"])
    s21 = response.differential_s21(v_p, v_n, decks.EMF)
    assert response.phase_delay(f, s21, 1.25e9) == pytest.approx(1e-9, abs=1e-15)


def test_pulse_through_pads_and_lines(attenuator_run):
    t, v = decks.read_tran(attenuator_run / decks.FILES["pulse_tran"])

    # Matched pads put a quarter of the 1 V differential EMF on the load
    flat = (t > 1.15e-9) & (t < 1.48e-9)
    assert v[flat] == pytest.approx(0.25, abs=1e-6)
    assert np.max(np.abs(v[t < 1.1e-9])) < 1e-6


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_channel_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.run(tmp_path, decks.deck_text(tmp_path / "absent.sp"))


def test_broken_channel_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt channel inp inn outp outn\nR1 inp outp\n.ends channel\n")
    with pytest.raises(MeasureError):
        decks.run(tmp_path, decks.deck_text(broken))


def test_failed_run_leaves_no_old_results(tmp_path):
    for name in decks.FILES.values():
        (tmp_path / name).write_text("1 2 3 4 5\n")
    with pytest.raises(MeasureError):
        decks.run(tmp_path, decks.deck_text(tmp_path / "absent.sp"))
    assert not any((tmp_path / name).exists() for name in decks.FILES.values())


def test_garbled_and_missing_results_fail(tmp_path, attenuator_run):
    with pytest.raises(MeasureError):
        decks.read_ac(tmp_path / "absent.txt")

    lines = (attenuator_run / decks.FILES["loss"]).read_text().splitlines(keepends=True)
    garbled = {
        "short_row.txt": lines[:5] + [" ".join(lines[5].split()[:-1]) + "\n"] + lines[6:],
        "word.txt": lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
        "nan.txt": lines[:5] + [" ".join(["nan"] * len(lines[5].split())) + "\n"] + lines[6:],
        "empty.txt": [],
    }
    for name, body in garbled.items():
        path = tmp_path / name
        path.write_text("".join(body))
        with pytest.raises(MeasureError):
            decks.read_ac(path)
