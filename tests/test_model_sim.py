# ----------------------------------------------------------------------------
# test_model_sim.py    model runner output parsing and short runs
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import sim
from txmeas import prbs

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_params_typical.txt"

TRAIN_TEXT = """\
setting = 47
trip_a = 48
trip_b = 46
dcc_fail = 0
timeout = 0
ready = 1
cycles = 3935
ideal_trip_a = 48
assertions = 0
end of run
"""

DATAPATH_TEXT = """\
post = 4
eye_height_mv = 156.0000
errors = 0
bits = 254
assertions = 0
end of run
"""

# ---- parsing ----------------------------------------------------------------

def test_train_output_parsed():
    result = sim.parse_train(TRAIN_TEXT)
    assert result == {"setting": 47, "trip_a": 48, "trip_b": 46, "dcc_fail": False,
                      "timeout": False, "ready": True, "cycles": 3935}


def test_datapath_output_parsed():
    result = sim.parse_datapath(DATAPATH_TEXT)
    assert result["eye_height_mv"] == pytest.approx(156.0)
    assert result["errors"] == 0 and result["bits"] == 254 and result["post"] == 4


@pytest.mark.parametrize("text", [
    TRAIN_TEXT.replace("setting = 47\n", ""),
    TRAIN_TEXT.replace("end of run\n", ""),
    TRAIN_TEXT.replace("assertions = 0\n", ""),
    "",
])
def test_missing_output_fails(text):
    with pytest.raises(sim.ModelError):
        sim.parse_train(text)


@pytest.mark.parametrize("text", [
    TRAIN_TEXT.replace("setting = 47", "setting = 4x7"),
    TRAIN_TEXT.replace("ready = 1", "ready = 2"),
    TRAIN_TEXT.replace("trip_a = 48", "trip_a = 64"),
    TRAIN_TEXT.replace("cycles = 3935", "cycles = 3935.5"),
    TRAIN_TEXT + "setting = 47\n",
    TRAIN_TEXT.replace("assertions = 0", "assertions = 3"),
    "assertion failed: gearbox FIFO full at a write at 12.8 ns\n" + TRAIN_TEXT,
    "FATAL: model error: cannot read line 'vdd 1.2x'\n" + TRAIN_TEXT,
])
def test_garbled_output_fails(text):
    with pytest.raises(sim.ModelError):
        sim.parse_train(text)


def test_unfinished_calibration_fails():
    text = TRAIN_TEXT.replace("ready = 1", "ready = 0")
    with pytest.raises(sim.ModelError):
        sim.parse_train(text)


def test_garbled_eye_fails():
    with pytest.raises(sim.ModelError):
        sim.parse_datapath(DATAPATH_TEXT.replace("156.0000", "nan"))
    with pytest.raises(sim.ModelError):
        sim.parse_datapath(DATAPATH_TEXT.replace("bits = 254", "bits = 0"))


def test_seeded_phase_stays_in_one_word():
    phases = {sim.seeded_phase(seed) for seed in range(20)}
    assert len(phases) == 20
    assert all(0 <= phase < 6400 and 2 <= delay <= 6 for phase, delay in phases)
    with pytest.raises(sim.ModelError):
        sim.seeded_phase(-1)


# ---- short runs -------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return sim.build(tmp_path_factory.mktemp("model"))


NO_PRE = {"even": (0.0, 0.0, 0.0), "odd": (0.0, 0.0, 0.0)}


def write_cursors(path, post_code=4, pre=NO_PRE):
    main = {"even": (100.0, 20.0, 5.0), "odd": (90.0, 25.0, 4.0)}
    post = {"even": (0.0, -3.0, 0.0), "odd": (0.0, -2.5, 0.0)}
    lines = ["cursor_count 3", f"post_code {post_code}", "pre_code 2"]
    for parity in ("even", "odd"):
        for k in range(3):
            lines.append(f"main_{parity}_{k} {main[parity][k]}")
            lines.append(f"post_{parity}_{k} {post[parity][k]}")
            lines.append(f"pre_{parity}_{k} {pre[parity][k]}")
    path.write_text("\n".join(lines) + "\n")
    return main, post


def reference_eye(main, post, post_code, count=254, pre=NO_PRE):
    bits = prbs.prbs7(count + 8)
    ones, zeros = [], []
    for n in range(2, 2 + count):
        sample = 0.0
        for k in range(3):
            parity = "even" if (n - k) % 2 == 0 else "odd"
            cursor = main[parity][k] + post_code * post[parity][k]
            sample += cursor if bits[n - k] else -cursor
            parity = "even" if (n + 1 - k) % 2 == 0 else "odd"
            sample += pre[parity][k] if bits[n + 1 - k] else -pre[parity][k]
        (ones if bits[n] else zeros).append(sample)
    return min(ones) - max(zeros)


def test_train_typical(image, tmp_path):
    result = sim.train(image, TYPICAL, tmp_path)
    # zero at 46.76 half steps: trips 47 and 46, final (47 + 46 + 1) / 2
    assert (result["trip_a"], result["trip_b"], result["setting"]) == (47, 46, 47)
    assert result["ready"] and not result["dcc_fail"] and not result["timeout"]


def test_train_out_of_range(image, tmp_path):
    result = sim.train(image, CASES / "model_params_out_of_range.txt", tmp_path)
    assert result["dcc_fail"] and not result["ready"]


def test_datapath_eye(image, tmp_path):
    main, post = write_cursors(tmp_path / "cursors.txt", post_code=4)
    result = sim.datapath(image, TYPICAL, tmp_path / "cursors.txt", tmp_path)
    assert result["eye_height_mv"] == pytest.approx(reference_eye(main, post, 4), abs=1e-3)
    assert result["errors"] == 0 and result["bits"] == 254


def test_datapath_eye_with_a_pre_tap(image, tmp_path):
    # the pre tap takes the next bit: read against the bit before, the eye
    # would differ by several mV
    pre = {"even": (-7.0, 1.0, 0.0), "odd": (-6.0, 1.5, 0.0)}
    main, post = write_cursors(tmp_path / "cursors.txt", post_code=4, pre=pre)
    result = sim.datapath(image, TYPICAL, tmp_path / "cursors.txt", tmp_path)
    expected = reference_eye(main, post, 4, pre=pre)
    assert result["eye_height_mv"] == pytest.approx(expected, abs=1e-3)
    assert abs(expected - reference_eye(main, post, 4)) > 5.0
    assert result["errors"] == 0


def test_missing_params_key_fails(image, tmp_path):
    text = TYPICAL.read_text().replace("det_tau_ns", "# det_tau_ns")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(sim.ModelError):
        sim.train(image, tmp_path / "params.txt", tmp_path)


def test_garbled_params_fail(image, tmp_path):
    text = TYPICAL.read_text().replace("dcc_high_ps_40      ", "dcc_high_ps_40      x")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(sim.ModelError):
        sim.train(image, tmp_path / "params.txt", tmp_path)


def test_cursors_without_post_code_fail(image, tmp_path):
    write_cursors(tmp_path / "cursors.txt")
    text = (tmp_path / "cursors.txt").read_text().replace("post_code 4\n", "")
    (tmp_path / "cursors.txt").write_text(text)
    with pytest.raises(sim.ModelError):
        sim.datapath(image, TYPICAL, tmp_path / "cursors.txt", tmp_path)


def test_cursors_with_a_gap_fail(image, tmp_path):
    write_cursors(tmp_path / "cursors.txt")
    text = (tmp_path / "cursors.txt").read_text().replace("main_odd_1 ", "main_odd_3 ")
    (tmp_path / "cursors.txt").write_text(text)
    with pytest.raises(sim.ModelError):
        sim.datapath(image, TYPICAL, tmp_path / "cursors.txt", tmp_path)


def test_short_settle_against_tau_fails(image, tmp_path):
    # 6 tau of 238 ns is 224 clk_word cycles, above a T_SETTLE of 192
    text = TYPICAL.read_text().replace("det_tau_ns          150", "det_tau_ns          238")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(sim.ModelError, match="6 tau 224"):
        sim.train(image, tmp_path / "params.txt", tmp_path, t_settle=192)
    result = sim.train(image, tmp_path / "params.txt", tmp_path, t_settle=256)
    assert (result["setting"], result["ready"]) == (47, True)
