# ----------------------------------------------------------------------------
# test_crossed.py    tests of the crossed-corner figures and judgement
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossed  # noqa: E402
from model import signoff_env  # noqa: E402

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


# ---- command benches -----------------------------------------------------------

LANE_OUTPUT = """model_cpu_s = 94.31
model_cpu_table_s = 44.52
errors = 0
bits = 262
eye_height_mv = 131.5
eye_width_ui = 0.712
model_error_pct = 6.25
energy_pj_per_bit = 17.84
swing_code = 9
cpu_s = 1021.40
"""

MARGIN = {"lane.eye_height_mv": [("eye_height", 80, None), ("eye_height_margin", 110, None)],
          "lane.errors": [("prbs7_corners", None, 0)],
          "lane.energy_pj_per_bit": [("energy", None, 24)]}


def lane_bench(config=crossed.CONFIGS[1]):
    return crossed.CommandBench("lane", crossed.LANE_JUDGED, crossed.LANE_SHOWN, config)


def config(tmp_path, command, cells=("alpha", "beta"), minutes=None):
    netlists = {}
    for cell in ("alpha", "beta"):
        netlists[cell] = tmp_path / f"{cell}.sp"
        netlists[cell].write_text(f".subckt {cell} a b\nR1 a b 1k\n.ends\n")
    extracted = tmp_path / "beta_extracted.spice"
    extracted.write_text(".subckt beta a b\nR1 a b 1.1k\n.ends\n")
    text = (f'[[cell]]\nname = "alpha"\nschematic = "{netlists["alpha"]}"\n'
            f'[[cell]]\nname = "beta"\nschematic = "{netlists["beta"]}"\n'
            f'layout = "beta.gds"\nextracted = "{extracted}"\n'
            f'[[bench]]\nname = "lane"\ncommand = "{command}"\n'
            f'cell = [{", ".join(repr(cell).replace(chr(39), chr(34)) for cell in cells)}]\n')
    if minutes is not None:
        text += f"minutes = {minutes}\n"
    path = tmp_path / "tx.toml"
    path.write_text(text)
    return path


def command(tmp_path, body):
    path = tmp_path / "bench.py"
    path.write_text("import os, sys, time\n" + body)
    return f"{sys.executable} {path}"


def run_bench(bench, folder, c=CORNER):
    (run,) = bench.runs(folder)
    errors = [error for error in [crossed.start(run, c)] if error]
    return crossed.finish("trial", c, bench, [run.folder], errors)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path / "runs")
    (tmp_path / "runs" / "trial" / "lane").mkdir(parents=True)
    return tmp_path / "runs" / "trial" / "lane"


def test_cells_taken_from_the_configuration(tmp_path):
    path = config(tmp_path, "python3 bench.py", cells=("beta", "alpha"), minutes=60)
    argv, netlists, minutes = crossed.configured_bench("lane", path)
    assert argv == ["python3", "bench.py"]
    assert netlists == [tmp_path / "beta_extracted.spice", tmp_path / "alpha.sp"]
    assert minutes == 60


def test_project_lane_simulates_the_extracted_mux():
    for name in ("lane", "duty"):
        argv, netlists, _ = crossed.configured_bench(name)
        assert argv[1] == f"benches/{name}.py"
        assert crossed.ROOT / "build" / "extracted" / "mux_merged.spice" in netlists
        assert crossed.ROOT / "circuits" / "mux.sp" not in netlists
        assert len(netlists) == 8


@pytest.mark.parametrize("text", ['[[bench]]\nname = "lane"\ncommand = "x"\ncell = ["nokit"]\n',
                                  '[[bench]]\nname = "lane"\ncell = []\n',
                                  '[[bench]]\nname = "duty"\ncommand = "x"\n'])
def test_bad_bench_entry_fails(tmp_path, text):
    path = tmp_path / "tx.toml"
    path.write_text(text)
    with pytest.raises(crossed.CrossedError):
        crossed.configured_bench("lane", path)


def test_environment_and_netlist_written(tmp_path, monkeypatch):
    _, netlists, _ = crossed.configured_bench("lane", config(tmp_path, "x"))
    run = crossed.CommandRun(tmp_path / "run", ["true"], netlists, 60)
    c = crossed.corner("slow_cold_fast_rc")
    crossed.write_command_run(run, c)
    environment = crossed.command_environment(run, c, base={"PATH": "/bin"})
    assert environment["SIGNOFF_DIR"] == str(run.folder)
    assert environment["SIGNOFF_VDD"] == "1.14"
    assert environment["SIGNOFF_CORNER"] == "slow_cold_fast_rc"
    assert environment["SPICE_USERINIT_DIR"] == str(run.folder)
    assert environment["OMP_NUM_THREADS"] == "1"
    for name in list(environment):
        monkeypatch.setenv(name, environment[name])
    header, netlist, folder, vdd = signoff_env.read("lane")
    assert (folder, vdd) == (run.folder, 1.14)
    assert "mos_ss" in header.read_text() and "res_bcs" in header.read_text()
    assert ".temp -40" in header.read_text()
    text = netlist.read_text()
    assert text.index("R1 a b 1k") < text.index("R1 a b 1.1k")
    assert "num_threads=1" in (run.folder / ".spiceinit").read_text()


def test_absent_netlist_fails(tmp_path):
    run = crossed.CommandRun(tmp_path / "run", ["true"], [tmp_path / "nokit.sp"], 60)
    assert "no netlist" in crossed.execute(run, CORNER)


def test_known_figures_judged(tmp_path, runs):
    body = ("assert os.path.isfile(os.environ['SIGNOFF_NETLIST'])\n"
            "assert os.path.isdir(os.environ['SIGNOFF_DIR'])\n"
            f"sys.stdout.write({LANE_OUTPUT!r})\n"
            "print('run_vdd = ' + os.environ['SIGNOFF_VDD'])\n")
    bench = lane_bench(config(tmp_path, command(tmp_path, body)))
    result = run_bench(bench, runs)
    assert result["figures"]["eye_height_mv"] == pytest.approx(131.5)
    assert result["figures"]["bits"] == 262
    assert result["figures"]["run_vdd"] == pytest.approx(1.14)
    assert crossed.judged(bench, result, MARGIN) == []
    assert "Lane energy at trial: 17.840 pJ/bit at swing code 9" in \
        crossed.energy_lines({("trial", "lane"): result}, ["trial"])


def test_energy_is_shown_and_not_judged():
    result = {"figures": crossed.parse_figures(LANE_OUTPUT.replace("17.84", "31.2"))}
    assert crossed.judged(lane_bench(), result, MARGIN) == []
    text = crossed.table({("a", "lane"): result}, ["a"], MARGIN, {"lane": lane_bench()})
    assert "| lane.energy_pj_per_bit | - | 31.2 |" in text
    assert "| lane.swing_code | - | 9 |" in text


def test_each_crossing_shows_its_own_swing():
    results = {(name, "lane"): {"figures": crossed.parse_figures(
        LANE_OUTPUT.replace("swing_code = 9", f"swing_code = {code}"))}
        for name, code in (("a", 15), ("b", 6))}
    text = crossed.energy_lines(results, ["a", "b"])
    assert "Lane energy at a: 17.840 pJ/bit at swing code 15" in text
    assert "Lane energy at b: 17.840 pJ/bit at swing code 6" in text
    assert "not measured" in crossed.energy_lines({("c", "lane"): {"error": "x"}}, ["c"])


@pytest.mark.parametrize("body, reason", [
    (f"sys.stdout.write({LANE_OUTPUT!r})\nprint('lane: eye closed')\n", "not a figure"),
    (f"sys.stdout.write({LANE_OUTPUT!r})\nprint('eye_height_mv = 1e400')\n", "finite"),
    (f"sys.stdout.write({LANE_OUTPUT!r})\nsys.exit('lane: ngspice exited 1')\n", "exit 1"),
    (f"sys.stdout.write({LANE_OUTPUT.replace('bits = 262', '')!r})\n", "printed no bits"),
    (f"sys.stdout.write({LANE_OUTPUT.replace('swing_code = 9', '')!r})\n", "printed no swing_code"),
    ("pass\n", "printed no errors"),
])
def test_bad_command_fails(tmp_path, runs, body, reason):
    bench = lane_bench(config(tmp_path, command(tmp_path, body)))
    result = run_bench(bench, runs)
    assert reason in result["error"]
    assert crossed.judged(bench, result, MARGIN)[0].startswith("lane did not complete")


def test_command_over_time_fails(tmp_path, runs):
    body = f"sys.stdout.write({LANE_OUTPUT!r})\nsys.stdout.flush()\ntime.sleep(30)\n"
    bench = lane_bench(config(tmp_path, command(tmp_path, body), minutes=0.02))
    begin = __import__("time").monotonic()
    result = run_bench(bench, runs)
    assert __import__("time").monotonic() - begin < 20
    assert "ran over 0.02 minutes" in result["error"]
    assert crossed.command_error(runs) == "command ran over 0.02 minutes"


def test_status_absent_fails(tmp_path):
    assert crossed.command_error(tmp_path) == "no exit status"


@pytest.mark.parametrize("rows", [MARGIN["lane.eye_height_mv"], MARGIN["lane.eye_height_mv"][::-1]])
def test_eye_rows_in_either_order(rows):
    limits = {"lane.eye_height_mv": rows}
    figures = crossed.parse_figures(LANE_OUTPUT)
    assert crossed.judged(lane_bench(), {"figures": figures}, limits) == []
    figures["eye_height_mv"] = 95.0
    assert crossed.judged(lane_bench(), {"figures": figures}, limits) == [
        "lane.eye_height_mv = 95 against >= 110"]
    figures["eye_height_mv"] = 70.0
    assert sorted(crossed.judged(lane_bench(), {"figures": figures}, limits)) == [
        "lane.eye_height_mv = 70 against >= 110", "lane.eye_height_mv = 70 against >= 80"]


@pytest.mark.parametrize("order", [(14.0, 25.0), (25.0, 14.0)])
def test_duty_worst_side_caught(order):
    bench = crossed.CommandBench("duty", crossed.DUTY_JUDGED)
    limits = {"duty.trimmed_45_ps": [("duty_trim_45", None, 20)],
              "duty.trimmed_55_ps": [("duty_trim_55", None, 20)]}
    figures = {"trimmed_45_ps": order[0], "trimmed_55_ps": order[1], "cpu_s": 600.0}
    problems = crossed.judged(bench, {"figures": figures}, limits)
    worse = "45" if order[0] > order[1] else "55"
    assert problems == [f"duty.trimmed_{worse}_ps = 25 against <= 20"]


def test_project_rows_of_lane_and_duty():
    limits = crossed.config_limits()
    lane = crossed.rows_for(lane_bench(), {}, limits)
    assert ("eye_height_mv", 80, None) in lane and ("bits", 254, None) in lane
    assert not [row for row in lane if row[0] == "energy_pj_per_bit"]
    duty = crossed.rows_for(crossed.CommandBench("duty", crossed.DUTY_JUDGED), {}, limits)
    assert ("trimmed_45_ps", None, 20) in duty and ("trimmed_55_ps", None, 20) in duty


def test_jobs_allow_eight_and_no_more(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    asked = []
    monkeypatch.setattr(crossed, "run_all", lambda names, chosen, jobs: asked.append(jobs) or {})
    assert crossed.main(["--jobs", "8", "--corner", "slow_cold_fast_rc",
                         "--bench", "lane", "--bench", "duty"]) == 1
    assert asked == [8]
    assert "lane not run; duty not run" in (tmp_path / "table.md").read_text()
    with pytest.raises(SystemExit):
        crossed.main(["--jobs", "9"])
    assert asked == [8]


def test_equal_rows_shown_once():
    limits = {"lane.errors": [("prbs7_typical", None, 0), ("prbs7_corners", None, 0)],
              "lane.bits": [("prbs7_bits", 127, None), ("prbs7_bits_both_paths", 254, None)]}
    rows = crossed.rows_for(lane_bench(), {}, limits)
    assert rows == [("errors", None, 0), ("bits", 127, None), ("bits", 254, None)]
    figures = crossed.parse_figures(LANE_OUTPUT.replace("bits = 262", "bits = 200"))
    assert crossed.judged(lane_bench(), {"figures": figures}, limits) == ["lane.bits = 200 against >= 254"]
