# ----------------------------------------------------------------------------
# test_model_params.py    model parameter and cursor files
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import params  # noqa: E402
from model.params import ParamsError  # noqa: E402


def known_values():
    values = {"vdd": 1.2, "period_ps": 800.0, "input_duty": 0.45}
    values.update({f"dcc_high_ps_{s}": 280.0 + 2.5 * s for s in range(64)})
    values.update({
        "det_gain_mv_per_ps": 1.5, "det_offset_mv": -0.25, "det_tau_ns": 238.0,
        "det_ripple_mv": -0.5, "det_cm_min_v": 0.25, "det_cm_max_v": 1.2,
        "det_stop_p_v": 0.0, "det_stop_n_v": 1.2,
    })
    return values


def known_text():
    lines = ["# known parameters", "vdd 1.2", "period_ps 800", "input_duty 0.45  # at the input"]
    lines += [f"dcc_high_ps_{s} {280.0 + 2.5 * s}" for s in range(64)]
    lines += ["det_gain_mv_per_ps 1.5", "det_offset_mv -0.25", "det_tau_ns 238",
              "det_ripple_mv -0.5", "det_cm_min_v 0.25", "det_cm_max_v 1.2",
              "det_stop_p_v 0", "det_stop_n_v 1.2", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_known_file(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text(known_text())
    values = params.read_params(path)
    assert values["dcc_high_ps_0"] == 280.0
    assert values["dcc_high_ps_63"] == pytest.approx(437.5)
    assert values["det_offset_mv"] == -0.25
    assert values["input_duty"] == 0.45


def test_round_trip(tmp_path):
    path = params.write_params(tmp_path / "p.txt", known_values(), notes=("note",))
    assert params.read_params(path) == pytest.approx(known_values(), rel=1e-6)


@pytest.mark.parametrize("bad", ["vdd 1.2 1.3", "vdd one", "vdd nan", "vdd", "vdd 1.2\nvdd 1.2"])
def test_garbled_line_fails(tmp_path, bad):
    text = known_text().replace("vdd 1.2", bad, 1)
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(ParamsError):
        params.read_params(path)


def test_missing_key_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(known_text().replace("dcc_high_ps_17 322.5\n", ""))
    with pytest.raises(ParamsError, match="dcc_high_ps_17"):
        params.read_params(path)


def test_unknown_key_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(known_text() + "det_gain_mv 1.5\n")
    with pytest.raises(ParamsError, match="unknown"):
        params.read_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        params.read_params(tmp_path / "none.txt")


def test_high_time_outside_period_fails(tmp_path):
    values = known_values()
    values["dcc_high_ps_5"] = 800.0
    with pytest.raises(ParamsError):
        params.write_params(tmp_path / "p.txt", values)


def test_write_refuses_missing_key(tmp_path):
    values = known_values()
    del values["det_tau_ns"]
    with pytest.raises(ParamsError):
        params.write_params(tmp_path / "p.txt", values)


# ----------------------------------------------------------------------------
# Cursor file
# ----------------------------------------------------------------------------

CURSORS = {
    "main_even": [100.0, 30.0, 10.0],
    "main_odd": [90.0, 35.0, 11.0],
    "post_even": [0.0, -4.0, -1.0],
    "post_odd": [-0.1, -3.5, -0.9],
    "pre_even": [-6.0, 1.5, 0.2],
    "pre_odd": [-5.5, 1.2, 0.1],
}


def test_cursor_round_trip(tmp_path):
    path = params.write_cursors(tmp_path / "c.txt", 9, CURSORS, pre_code=3)
    read = params.read_cursors(path)
    assert read["cursor_count"] == 3
    assert read["post_code"] == 9
    assert read["pre_code"] == 3
    for name, values in CURSORS.items():
        assert read[name] == pytest.approx(values)


def test_cursor_known_text(tmp_path):
    path = tmp_path / "c.txt"
    lines = ["cursor_count 2", "post_code 10", "pre_code 2"]
    lines += [f"{kind}_{parity}_{k} {k + 1 + 10 * (kind == 'pre')}"
              for kind in ("main", "post", "pre") for parity in ("even", "odd") for k in range(2)]
    path.write_text("\n".join(lines) + "\n")
    read = params.read_cursors(path)
    assert read["post_odd"] == [1.0, 2.0]
    assert read["pre_even"] == [11.0, 12.0]


@pytest.mark.parametrize("key, line", [
    ("cursor_count", "cursor_count 4"),     # one cursor short
    ("post_code", "post_code 16"),          # out of range
    ("post_code", "post_code 9.5"),         # not an integer
    ("main_odd_1", "main_odd_1"),           # no value
    ("post_even_2", "post_even_3 -1"),      # wrong index
    ("pre_code", "pre_code 8"),             # out of range
    ("pre_odd_0", "# pre_odd_0 -5.5"),      # missing
])
def test_cursor_garbled_fails(tmp_path, key, line):
    path = params.write_cursors(tmp_path / "c.txt", 9, CURSORS)
    lines = path.read_text().splitlines()
    hits = [n for n, text in enumerate(lines) if text.split()[0] == key]
    assert len(hits) == 1
    lines[hits[0]] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParamsError):
        params.read_cursors(path)


def test_cursor_write_refuses_unequal_lists(tmp_path):
    bad = dict(CURSORS, post_odd=[0.0, 1.0])
    with pytest.raises(ParamsError):
        params.write_cursors(tmp_path / "c.txt", 9, bad)
    with pytest.raises(ParamsError):
        params.write_cursors(tmp_path / "c.txt", 9, CURSORS, pre_code=8)
    two_taps = {name: values for name, values in CURSORS.items() if not name.startswith("pre")}
    with pytest.raises(ParamsError):
        params.write_cursors(tmp_path / "c.txt", 9, two_taps)
