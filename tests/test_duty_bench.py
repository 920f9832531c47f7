# ----------------------------------------------------------------------------
# test_duty_bench.py    tests of the duty bench's deck and figures
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402


def pwl_level(lines, name, at):
    """Voltage of one bench PWL source at time at."""
    line = next(x for x in lines if x.startswith(f"V{name} "))
    values = [float(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    level = points[0][1]
    for t, v in points:
        if t <= at:
            level = v
    return level


# ---- DCC setting in the deck -----------------------------------------------

@pytest.mark.parametrize("setting", [41, 22])
def test_deck_steps_the_setting(setting):
    plan = duty.segments(setting)
    assert plan == [setting, setting - 1, setting + 1, 32]
    lines = duty.deck_text(0.45, plan, Path("h"), Path("n"), 1.2).splitlines()
    for expected, (_, start, end) in zip(plan, duty.windows(len(plan))):
        at = (start + end) / 2
        half = pwl_level(lines, "dcch", at) > 0.6
        code = sum((pwl_level(lines, f"dcc{k}", at) > 0.6) << k for k in range(5))
        assert 2 * code + half == expected


def test_deck_starts_at_mid_scale():
    lines = duty.deck_text(0.45, duty.segments(53), Path("h"), Path("n"), 1.2).splitlines()

    def setting(at):
        code = sum((pwl_level(lines, f"dcc{k}", at) > 0.6) << k for k in range(5))
        return 2 * code + (pwl_level(lines, "dcch", at) > 0.6)

    assert setting(0.0) == 32
    assert setting(duty.FIRST_CHANGE + duty.CONTROL_EDGE) == 53


def test_windows_follow_the_code_changes():
    spans = duty.windows(4)
    for (change, start, end), (next_change, _, _) in zip(spans, spans[1:]):
        assert start - change >= duty.SETTLE
        assert end == pytest.approx(next_change)
    assert spans[-1][2] - spans[-1][1] >= duty.LEAST_CYCLES * duty.PERIOD


def test_deck_word_is_1010():
    lines = duty.deck_text(0.5, [32], Path("h"), Path("n"), 1.2).splitlines()
    sources = {int(x.split()[0][2:]): x.split()[1] for x in lines if re.match(r"Rw\d ", x)}
    assert [sources[k] == "high_src" for k in range(8)] == [True, False] * 4


# ---- detector ripple -------------------------------------------------------

def test_ripple_in_ps_of_even_odd():
    found = {"det_ripple_mv": -0.6, "det_gain_mv_per_ps": 0.5}
    assert duty.detector_ripple_ps(found, Path(".")) == pytest.approx(1.2)


def test_ripple_from_params_file(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("# corner typical\nvdd 1.2\ndet_gain_mv_per_ps 0.25\ndet_ripple_mv 0.3\n")
    assert duty.detector_ripple_ps({"params_path": str(params)}, tmp_path) == pytest.approx(1.2)


def test_ripple_missing_fails(tmp_path):
    with pytest.raises(duty.BenchError):
        duty.detector_ripple_ps({"setting": 40}, tmp_path)


def test_ripple_garbled_fails(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("det_gain_mv_per_ps x\ndet_ripple_mv 0.3\n")
    with pytest.raises(duty.BenchError):
        duty.detector_ripple_ps({"params_path": str(params)}, tmp_path)


# ---- parity check ----------------------------------------------------------

def segment(out, tap):
    return {"out": out, "tap": tap}


def test_parity_follows_the_tap():
    duty.check_parity([segment(2, 1), segment(-8, -9), segment(12, 11), segment(-80, -80)], "45")


@pytest.mark.parametrize("minus, plus", [(segment(8, -9), segment(-12, 11)),
                                         (segment(-8, 9), segment(12, -11))])
def test_parity_against_the_tap_fails(minus, plus):
    with pytest.raises(duty.BenchError):
        duty.check_parity([segment(0, 0), minus, plus, segment(-80, -80)], "45")
