# ----------------------------------------------------------------------------
# test_txmeas_wave.py    wrdata reader and resampling
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from txmeas import MeasureError
from txmeas.eye import crossing_times
from txmeas.wave import read_wrdata, read_wrdata_ac, resample

# The case files are written by `ngspice -b wrdata_rc.sp` in tests/cases
CASES = os.path.join(ROOT, "tests", "cases")
TRAN = ["wrdata_tran_pairs.txt", "wrdata_tran_pairs_names.txt",
        "wrdata_tran_single.txt", "wrdata_tran_single_names.txt"]
AC = ["wrdata_ac_single.txt", "wrdata_ac_pairs_names.txt"]
NAMES = ["vin", "vout", "idd"]


def case(name):
    return os.path.join(CASES, name)


def case_lines(name):
    with open(case(name)) as handle:
        return handle.read().splitlines(keepends=True)


def write(tmp_path, lines, name="garbled.txt"):
    path = tmp_path / name
    path.write_text("".join(lines))
    return str(path)


# ----------------------------------------------------------------------------
# Transient files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", TRAN)
def test_read_tran_known_values(name):
    data = read_wrdata(case(name), NAMES)
    assert sorted(data) == ["idd", "t", "vin", "vout"]
    assert data["t"][0] == 0.0
    assert data["t"][-1] == pytest.approx(1e-9)

    # Pulse 0 to 1 V from 0.1 ns with 20 ps edges and 0.4 ns width
    assert crossing_times(data["t"], data["vin"], 0.5) == pytest.approx([0.11e-9, 0.53e-9], abs=1e-16)
    assert resample(data["t"], data["vin"], 0.3e-9) == pytest.approx(1.0)
    assert np.all(data["idd"] == -0.01)

    # RC output lags the input and stays below it while charging
    assert data["vout"][0] == 0.0
    assert 0.0 < resample(data["t"], data["vout"], 0.52e-9) < 1.0


def test_read_tran_layouts_agree():
    first = read_wrdata(case(TRAN[0]), NAMES)
    for name in TRAN[1:]:
        other = read_wrdata(case(name), NAMES)
        for key in first:
            assert np.array_equal(first[key], other[key])


def test_read_tran_single_vector(tmp_path):
    # One vector has the same two columns in both layouts
    rows = [f"{k * 1e-12:.8e} {k * 0.1:.8e}\n" for k in range(5)]
    data = read_wrdata(write(tmp_path, ["time v(x)\n"] + rows), ["x"])
    assert data["x"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])


def test_read_tran_repeated_time_point(tmp_path):
    lines = ["0 0\n", "1e-12 0.5\n", "1e-12 0.6\n", "2e-12 1\n"]
    data = read_wrdata(write(tmp_path, lines), ["x"])
    assert data["t"] == pytest.approx([0.0, 1e-12, 1e-12, 2e-12])


# ----------------------------------------------------------------------------
# AC files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", AC)
def test_read_ac_known_transfer(name):
    data = read_wrdata_ac(case(name), ["vout", "vin"])
    assert sorted(data) == ["f", "vin", "vout"]
    assert data["f"][0] == pytest.approx(1e6)
    assert data["f"][-1] == pytest.approx(1e9)

    # 1 kohm and 1 pF low-pass
    expected = 1.0 / (1.0 + 2j * np.pi * data["f"] * 1e-9)
    assert np.abs(data["vout"] / expected - 1.0).max() < 1e-7
    assert np.all(data["vin"] == 1.0)


def test_read_ac_real_column_refused(tmp_path):
    lines = [" frequency       mag(v(out))     v(in)           v(in)\n",
             " 1.00000000e+06  9.99980261e-01  1.00000000e+00  0.00000000e+00\n",
             " 3.16227766e+06  9.99802666e-01  1.00000000e+00  0.00000000e+00\n"]
    with pytest.raises(MeasureError):
        read_wrdata_ac(write(tmp_path, lines), ["vout", "vin"])


def test_read_ac_frequency_order(tmp_path):
    lines = case_lines("wrdata_ac_single.txt")
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(MeasureError):
        read_wrdata_ac(write(tmp_path, lines), ["vout", "vin"])


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

def test_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), NAMES)
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, []), NAMES)
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, ["\n", "  \n"]), NAMES)
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, case_lines(TRAN[1])[:1]), NAMES)
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, case_lines(TRAN[0])[:1]), NAMES)


@pytest.mark.parametrize("name", TRAN)
def test_truncated(tmp_path, name):
    text = "".join(case_lines(name))
    cut = text.rindex("\n", 0, len(text) // 2) + 30
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, [text[:cut]]), NAMES)


@pytest.mark.parametrize("name", TRAN)
def test_text_in_number_column(tmp_path, name):
    lines = case_lines(name)
    fields = lines[10].split()
    fields[1] = "abc"
    lines[10] = " ".join(fields) + "\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan_in_data(tmp_path, value):
    lines = case_lines(TRAN[2])
    fields = lines[10].split()
    fields[2] = value
    lines[10] = " ".join(fields) + "\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_wrong_column_count():
    # Three vectors read as two, four or five
    for name in TRAN:
        for names in (NAMES[:2], NAMES + ["extra"], NAMES + ["extra", "more"]):
            with pytest.raises(MeasureError):
                read_wrdata(case(name), names)
    with pytest.raises(MeasureError):
        read_wrdata_ac(case(AC[0]), ["vout"])
    with pytest.raises(MeasureError):
        read_wrdata_ac(case(AC[1]), ["vout", "vin", "extra"])


def test_header_mismatch(tmp_path):
    lines = case_lines(TRAN[3])
    lines[0] = " time v(in) v(out)\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)
    lines[0] = " time v(in) 1.0 i(vdd)\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_time_not_monotonic(tmp_path):
    lines = case_lines(TRAN[2])
    lines[20], lines[21] = lines[21], lines[20]
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_pair_scales_differ(tmp_path):
    lines = case_lines(TRAN[0])
    fields = lines[10].split()
    fields[2] = "5.55555555e-10"
    lines[10] = " ".join(fields) + "\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_bad_names():
    for names in ([], None, ["vin", "vin", "idd"], ["t", "vout", "idd"], ["vin", "", "idd"], [None, "a", "b"]):
        with pytest.raises(MeasureError):
            read_wrdata(case(TRAN[2]), names)
    with pytest.raises(MeasureError):
        read_wrdata_ac(case(AC[0]), ["f", "vin"])


# ----------------------------------------------------------------------------
# Resampling
# ----------------------------------------------------------------------------

def test_resample_linear():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert resample(t, v, [0.0, 0.25, 2.0, 3.0]) == pytest.approx([0.0, 0.5, 0.0, -2.0])
    assert resample(t, v, 1.5) == pytest.approx(1.0)


def test_resample_bad_input():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    for t_new in (-0.1, 3.1, [1.0, np.nan], []):
        with pytest.raises(MeasureError):
            resample(t, v, t_new)
    with pytest.raises(MeasureError):
        resample(t, v[:2], 1.0)
    with pytest.raises(MeasureError):
        resample(t[::-1], v, 1.0)
    with pytest.raises(MeasureError):
        resample(t, np.array([0.0, np.nan, 1.0]), 1.0)
