# ----------------------------------------------------------------------------
# test_crossed.py    tests of the crossed-corner figures and judgement
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossed  # noqa: E402

MUX_OUTPUT = """swing_min_v = 0.662503
swing_max_v = 0.693246
held_min_v = 0.67226
errors = 0
post_offset_bits = 1
latency_bits = 18
"""

BIAS_LOG = """No. of Data Rows : 1
v(vsrc) = 2.2037110139e-01
v(xbias.vrep) = 2.1444981016e-01
v(xbias.sgate) = 7.2818125660e-01
v(main_p)-v(main_n) = 1.3387283431e-03
v(xdut.xmain.l1p)-v(xdut.xmain.l1n) = 6.9523337729e-01
@n.xlc.nsg13_lv_nmos[ids] = 9.8911357831e-05
@n.xlpm.nsg13_lv_nmos[ids] = 9.8911357831e-05
@n.xlpp.nsg13_lv_nmos[ids] = 9.8911357831e-05
@n.xldm.nsg13_lv_nmos[ids] = 9.7000000000e-05
@n.xldp.nsg13_lv_nmos[ids] = 9.8911357831e-05
vpeak               =  2.576275e-01 at=  1.013600e-07
lift = 3.7256400000e-02
ring = 1.9390742859e-04
settle = 1.1567000000e-03
"""


# ---- figure output ---------------------------------------------------------

def test_known_figures_read_back():
    figures = crossed.parse_figures(MUX_OUTPUT)
    assert figures["swing_min_v"] == pytest.approx(0.662503)
    assert figures["post_offset_bits"] == 1
    assert len(figures) == 6


@pytest.mark.parametrize("line", [
    "swing_min_v = 0.66 V",
    "swing_min_v = abc",
    "swing_min_v = nan",
    "swing_min_v = inf",
    "swing_min_v: 0.66",
    "mux_post: no lone 1 with 8 zeros either side",
])
def test_garbled_line_fails(line):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_figures(MUX_OUTPUT + line + "\n")


def test_figure_printed_twice_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.parse_figures(MUX_OUTPUT + "errors = 2\n")


# ---- ngspice log -----------------------------------------------------------

def test_bias_log_figures():
    figures = crossed.bias_figures(crossed.log_values(BIAS_LOG, crossed.BIAS_VALUES))
    assert figures["replica_offset_mv"] == pytest.approx(5.92, abs=0.01)
    assert figures["sense_swing_v"] == pytest.approx(0.6952, abs=1e-4)
    assert figures["mirror_ua"] == pytest.approx(97.0)
    assert figures["lift_mv"] == pytest.approx(37.26, abs=0.01)
    assert figures["undershoot"] == pytest.approx(1.939e-4, rel=1e-3)


def test_bias_log_missing_value_fails():
    text = BIAS_LOG.replace("ring = 1.9390742859e-04\n", "")
    with pytest.raises(crossed.CrossedError, match="ring"):
        crossed.log_values(text, crossed.BIAS_VALUES)


def test_bias_log_garbled_value_fails():
    text = BIAS_LOG.replace("lift = 3.7256400000e-02", "lift = 3.72564OOe-02")
    with pytest.raises(crossed.CrossedError, match="lift"):
        crossed.log_values(text, crossed.BIAS_VALUES)


# ---- limits ----------------------------------------------------------------

def test_judge_bounds():
    assert crossed.judge(0.55, 0.55, None) == "met"
    assert crossed.judge(0.549, 0.55, None) == "missed"
    assert crossed.judge(0.751, None, 0.75) == "missed"
    assert crossed.judge(1, 1, 1) == "met"
    assert crossed.judge(2, 1, 1) == "missed"
    assert crossed.judge(0, 1, 1) == "missed"
    assert crossed.judge(None, 0, None) == "missing"
    assert crossed.judge(-5, None, None) == "met"


def test_config_limits_skip_stretch(tmp_path):
    locked = tmp_path / "locked.toml"
    own = tmp_path / "own.toml"
    locked.write_text('[[spec]]\nname = "a"\nfigure = "mux.errors"\nmax = 0\n'
                      '[[spec]]\nname = "b"\nfigure = "lane.energy"\nmax = 14\nstretch = true\n')
    own.write_text('[[spec]]\nname = "c"\nfigure = "mux.errors"\nmin = 0\n')
    limits = crossed.config_limits((locked, own))
    assert limits == {"mux.errors": [("a", None, 0), ("c", 0, None)]}


def test_project_limits_are_found():
    limits = crossed.config_limits()
    assert ("mux_swing_min", 0.55, None) in limits["mux.swing_min_v"]
    assert ("return_loss", 12, None) in limits["return_loss.rl_min_db"]


class Bench:
    name = "mux"
    own_limits = {"extra": (None, 3.0)}


def test_missing_limited_figure_fails():
    limits = {"mux.errors": [("mux_errors", None, 0)]}
    problems = crossed.judged(Bench(), {"figures": {"extra": 1.0}}, limits)
    assert problems == ["mux.errors not printed"]


def test_missed_figure_is_named():
    limits = {"mux.errors": [("mux_errors", None, 0)]}
    problems = crossed.judged(Bench(), {"figures": {"errors": 2, "extra": 4.0}}, limits)
    assert problems == ["mux.errors = 2 against <= 0", "mux.extra = 4 against <= 3"]
    assert crossed.judged(Bench(), {"figures": {"errors": 0, "extra": 2.0}}, limits) == []


def test_failed_run_is_a_problem():
    problems = crossed.judged(Bench(), {"error": "ngspice exit 1"}, {})
    assert problems == ["mux did not complete (ngspice exit 1)"]


# ---- clock buffer ----------------------------------------------------------

def linear(slope, offset):
    return {s: slope * (s - 32) + offset for s in crossed.CLKBUF_SETTINGS}


def test_clkbuf_known_curve():
    figures = crossed.clkbuf_figures({"0.45": linear(4.0, -80.0), "0.55": linear(4.0, 80.0)})
    assert figures["range_pct"] == pytest.approx(124 / 1600 * 100)
    assert figures["top_margin_45_ps"] == pytest.approx(44.0)
    assert figures["bottom_margin_55_ps"] == pytest.approx(48.0)
    assert figures["half_step_min_ps"] == pytest.approx(4.0)
    assert figures["half_step_max_ps"] == pytest.approx(4.0)
    assert figures["mid_diff_45_ps"] == pytest.approx(-80.0)


def test_clkbuf_falling_curve_is_caught():
    figures = crossed.clkbuf_figures({"0.45": linear(-4.0, -80.0), "0.55": linear(-4.0, 80.0)})
    assert figures["half_step_min_ps"] == pytest.approx(-4.0)
    assert figures["range_pct"] < 0


def test_clkbuf_carry_reversal_is_caught():
    diffs = {"0.45": linear(4.0, -80.0), "0.55": linear(4.0, 80.0)}
    diffs["0.55"][31] = diffs["0.55"][32] + 3.0
    figures = crossed.clkbuf_figures(diffs)
    assert figures["half_step_min_ps"] == pytest.approx(-3.0)
    assert figures["half_step_max_ps"] == pytest.approx(4.0)


def test_clkbuf_end_step_kept_apart():
    diffs = {"0.45": linear(4.0, -80.0), "0.55": linear(4.0, 80.0)}
    diffs["0.45"][63] += 20.0
    figures = crossed.clkbuf_figures(diffs)
    assert figures["end_step_max_ps"] == pytest.approx(24.0)
    assert figures["half_step_max_ps"] == pytest.approx(4.0)


def test_clkbuf_missing_setting_fails():
    diffs = {"0.45": linear(4.0, -80.0), "0.55": linear(4.0, 80.0)}
    del diffs["0.55"][47]
    with pytest.raises(crossed.CrossedError, match="47"):
        crossed.clkbuf_figures(diffs)


def test_clkbuf_deck_shortened():
    deck = "title\n.control\nforeach duty 0.45 0.55\n  foreach setting 0 1 2 3\n  end\n.endc\n"
    text = crossed.clkbuf_deck(deck, (0, 63))
    assert "  foreach setting 0 63\n" in text
    assert "foreach duty 0.45 0.55" in text


@pytest.mark.parametrize("deck", ["title\n.control\n.endc\n",
                                  "title\nforeach setting 0 1\nforeach code 0 1\n"])
def test_clkbuf_deck_without_one_sweep_fails(deck):
    with pytest.raises(crossed.CrossedError):
        crossed.clkbuf_deck(deck)


# ---- corners ---------------------------------------------------------------

def test_crossed_corner_header():
    corner = crossed.corner("slow_cold_fast_rc")
    text = crossed.header(corner)
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".temp -40" in text and ".param vdd=1.14" in text


def test_locked_corner_read_from_limits():
    corner = crossed.corner("fast_hot")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ff", 1.26, 125, "bcs")


def test_unknown_corner_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.corner("nokit_corner")


# ---- post scripts ----------------------------------------------------------

CORNER = {"name": "slow_cold_fast_rc", "process": "ss", "vdd": 1.14, "temp": -40,
          "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def script(tmp_path, body):
    path = tmp_path / "post.py"
    path.write_text("import os, sys\n" + body)
    return str(path)


def test_post_script_figures_and_folder(tmp_path):
    post = script(tmp_path, "print('swing_min_v = 0.5227')\nprint('run_vdd = ' + os.environ['SIGNOFF_VDD'])\n")
    figures = crossed.post_script(post, tmp_path, CORNER)
    assert figures == {"swing_min_v": pytest.approx(0.5227), "run_vdd": pytest.approx(1.14)}
    assert "swing_min_v" in (tmp_path / "post.log").read_text()


def test_post_script_failure_fails(tmp_path):
    post = script(tmp_path, "print('swing_min_v = 0.6')\nsys.exit(2)\n")
    with pytest.raises(crossed.CrossedError, match="exit 2"):
        crossed.post_script(post, tmp_path, CORNER)


def test_post_script_garbled_output_fails(tmp_path):
    post = script(tmp_path, "print('swing_min_v = 0.6')\nprint('Traceback (most recent call last):')\n")
    with pytest.raises(crossed.CrossedError):
        crossed.post_script(post, tmp_path, CORNER)


def test_log_with_error_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: mux\nError: measure vdip (MIN) : out of interval\n")
    assert crossed.log_error(tmp_path) is not None
    (tmp_path / "run.log").write_text("Circuit: mux\nNo. of Data Rows : 5301\n")
    assert crossed.log_error(tmp_path) is None
    assert crossed.log_error(tmp_path / "absent") == "no ngspice log"


def test_table_marks_misses_and_errors():
    limits = {"mux.errors": [("mux_errors", None, 0)]}
    results = {("a", "mux"): {"figures": {"errors": 0, "extra": 5.0}},
               ("b", "mux"): {"error": "ngspice exit 1"}}
    text = crossed.table(results, ["a", "b", "c"], limits, {"mux": Bench()})
    assert "| mux.errors | <= 0 | 0 | error | not run |" in text
    assert "| mux.extra | <= 3 | 5 (miss) | error | not run |" in text


# ---- deck text ---------------------------------------------------------------

DECK = "title\nR1 a 0 1k\n.control\nshell $ROOT/benches/ngspice_cpu.sh\necho $ROOTED $root\n.endc\n.end\n"


def test_root_spelled_out(tmp_path):
    text = crossed.spelled_out(DECK, tmp_path)
    assert f"shell {tmp_path}/benches/ngspice_cpu.sh\n" in text
    assert "echo $ROOTED $root\n" in text


def test_written_run_names_no_root_variable(tmp_path):
    run = crossed.Run(tmp_path / "run", DECK)
    crossed.write_run(run, crossed.corner("slow_cold_fast_rc"))
    text = (tmp_path / "run" / "run.sp").read_text()
    assert f"shell {crossed.ROOT}/benches/ngspice_cpu.sh\n" in text
    assert "$ROOT/" not in text
    assert text.startswith("title\n* slow_cold_fast_rc")


def test_project_decks_reach_the_cpu_script(tmp_path):
    c = crossed.corner("slow_cold_fast_rc")
    shells = 0
    for name in ("mux", "driver", "return_loss", "detector"):
        bench = crossed.benches(crossed.config_limits())[name]
        for run in bench.runs(tmp_path / name):
            crossed.write_run(run, c)
            text = (run.folder / "run.sp").read_text()
            assert "$ROOT" not in text
            for line in text.splitlines():
                if line.startswith("shell "):
                    assert Path(line.split()[1]).is_file()
                    shells += 1
    assert shells == 4
