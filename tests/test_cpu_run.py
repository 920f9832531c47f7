# ----------------------------------------------------------------------------
# test_cpu_run.py    CPU minutes of a command tree and its phase log
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_run.py"
SPEC = importlib.util.spec_from_file_location("cpu_run", TOOL)
cpu_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_run)

BURN = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"
PARENT = """
import subprocess, sys, time
subprocess.run([sys.executable, "-c", {child!r}], check=True)
time.sleep(0.3)
"""


def python(code):
    return [sys.executable, "-c", code]


# ---- measurement -------------------------------------------------------------

def test_burning_child_is_counted():
    code, cpu_seconds, wall_seconds = cpu_run.run(python(BURN.format(seconds=0.6)))
    assert code == 0
    assert 0.55 < cpu_seconds < 0.85
    assert wall_seconds >= 0.55


def test_waited_grandchild_is_counted():
    command = python(PARENT.format(child=BURN.format(seconds=0.6)))
    code, cpu_seconds, wall_seconds = cpu_run.run(command)
    assert code == 0
    assert 0.6 < cpu_seconds < 0.95
    assert wall_seconds >= 0.85


def test_sleeping_child_adds_little():
    code, cpu_seconds, wall_seconds = cpu_run.run(python("import time; time.sleep(0.8)"))
    assert code == 0
    assert cpu_seconds < 0.2
    assert 0.75 < wall_seconds < 5.0


# ---- command line ------------------------------------------------------------

def tool(*arguments, cwd=None):
    return subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True,
                          text=True, cwd=cwd)


@pytest.mark.parametrize("status", [0, 3, 1])
def test_exit_code_passed_through(status):
    result = tool("--", sys.executable, "-c", f"import sys; sys.exit({status})")
    assert result.returncode == status
    assert "CPU minutes in" in result.stdout


def test_killed_command_gives_128_plus_signal():
    result = tool("--", sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGTERM)")
    assert result.returncode == 128 + 15


def test_missing_command_fails(tmp_path):
    result = tool("--", str(tmp_path / "absent_command"))
    assert result.returncode != 0
    assert "cannot run" in result.stderr


def test_no_command_fails():
    assert tool("--log", "x.txt", "--phase", "unit").returncode != 0


def test_line_names_the_command_and_minutes():
    result = tool("--", "sleep", "0.1")
    match = re.fullmatch(r"cpu: (.+) took (\S+) CPU minutes in (\S+) minutes of wall time",
                         result.stdout.splitlines()[-1])
    assert match
    assert match[1] == "sleep 0.1"
    assert float(match[2]) == 0.0
    assert float(match[3]) == 0.0


def test_log_appends_a_phase(tmp_path):
    log = tmp_path / "build" / "cpu_phases.txt"
    for phase, seconds in (("lint", 0.6), ("unit", 0.1)):
        result = tool("--log", str(log), "--phase", phase, "--", sys.executable, "-c",
                      BURN.format(seconds=seconds))
        assert result.returncode == 0, result.stderr
    phases = cpu_run.read_phases(log)
    assert [phase for phase, _, _ in phases] == ["lint", "unit"]
    assert 0.55 / 60 < phases[0][1] < 0.85 / 60
    assert phases[1][1] < 0.3 / 60


def test_failed_phase_is_logged(tmp_path):
    log = tmp_path / "cpu_phases.txt"
    result = tool("--log", str(log), "--phase", "signoff_tx", "--", sys.executable, "-c",
                  "import sys; sys.exit(1)")
    assert result.returncode == 1
    assert [phase for phase, _, _ in cpu_run.read_phases(log)] == ["signoff_tx"]


@pytest.mark.parametrize("arguments", [["--log", "x.txt"], ["--phase", "unit"],
                                       ["--log", "x.txt", "--phase", "two words"]])
def test_log_needs_one_word_phase(tmp_path, arguments):
    result = tool(*arguments, "--", "true", cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "x.txt").exists()


# ---- phase table -------------------------------------------------------------

def test_table_known_answer(tmp_path):
    log = tmp_path / "cpu_phases.txt"
    log.write_text("setup 0.100 0.200\nsignoff_mux 12.500 3.000\nsignoff_tx 40.250 9.100\n")
    table = cpu_run.phase_table(cpu_run.read_phases(log))
    assert "| signoff_mux | 12.5 | 3.0 |" in table
    assert "| signoff_tx | 40.2 | 9.1 |" in table or "| signoff_tx | 40.3 | 9.1 |" in table
    assert table.splitlines()[-1] == "| all phases | 52.9 | 12.3 |"


def test_table_printed_before_the_total(tmp_path):
    log = tmp_path / "cpu_phases.txt"
    log.write_text("unit 1.000 2.000\n")
    result = tool("--table", str(log), "--", "true")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "| unit | 1.0 | 2.0 |" in lines
    assert lines[-1].startswith("cpu: true took ")


def test_missing_table_fails_after_a_good_run(tmp_path):
    result = tool("--table", str(tmp_path / "cpu_phases.txt"), "--", "true")
    assert result.returncode != 0
    assert "no phase log" in result.stderr
    assert result.stdout.splitlines()[-1].startswith("cpu: true took ")


def test_missing_table_keeps_the_command_status(tmp_path):
    result = tool("--table", str(tmp_path / "cpu_phases.txt"), "--", sys.executable, "-c",
                  "import sys; sys.exit(4)")
    assert result.returncode == 4
    assert "CPU minutes in" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "unit 1.0\n",
    "unit 1.0 2.0 3.0\n",
    "unit one 2.0\n",
    "unit -1.0 2.0\n",
    "unit nan 2.0\n",
    "unit 1.0 2.0\nsegmentation fault\n",
])
def test_garbled_table_fails(tmp_path, text):
    log = tmp_path / "cpu_phases.txt"
    log.write_text(text)
    with pytest.raises(cpu_run.TableError):
        cpu_run.read_phases(log)


# ---- yardstick -----------------------------------------------------------------

LANE_RUN = ROOT / "tests" / "cases" / "cpu_runs" / "tx"
SUMMARY = re.compile(r"took (\S+) CPU minutes in \S+ minutes of wall time, against a budget of "
                     r"200 CPU minutes, (\S+) times the typical lane's (\S+) CPU s\n\Z")
SIGNING = "import pathlib, sys\npathlib.Path({report!r}).touch()\n" + BURN + "sys.exit({status})\n"


@pytest.fixture
def lane_run(tmp_path):
    run = tmp_path / "tx"
    shutil.copytree(LANE_RUN, run)
    os.utime(run / "report.json", (1e9, 1e9))
    return run


def lane_log(run):
    return run / "spec" / "lane" / "typical" / "command.log"


def signing(run, seconds=0.0, status=0):
    """A command that rewrites the run's report, as signoff does inside make test."""
    return python(SIGNING.format(report=str(run / "report.json"), seconds=seconds, status=status))


def test_summary_known_answer():
    line = cpu_run.summary("make test", 155.9 * 60, 58.0 * 60, 200, 293.0)
    assert line == ("cpu: make test took 155.9 CPU minutes in 58.0 minutes of wall time, "
                    "against a budget of 200 CPU minutes, 31.9 times the typical lane's 293.0 CPU s")


def test_ratio_of_a_measured_run(lane_run):
    lane_log(lane_run).write_text("cpu_s = 0.30\n")
    result = tool("--budget", "200", "--lane", str(lane_run), "--", *signing(lane_run, 0.6))
    assert result.returncode == 0, result.stderr
    match = SUMMARY.search(result.stdout)
    assert match
    assert float(match[3]) == 0.3
    assert 1.8 < float(match[2]) < 2.9


def test_ratio_missing_report_fails(lane_run):
    (lane_run / "report.json").unlink()
    result = tool("--budget", "200", "--lane", str(lane_run), "--", "true")
    assert result.returncode == 1
    assert "ratio to the typical lane's CPU could not be read" in result.stderr
    assert "report.json" in result.stderr
    assert result.stdout.splitlines()[-1].endswith("against a budget of 200 CPU minutes")


def test_ratio_garbled_value_fails(lane_run):
    lane_log(lane_run).write_text("cpu_s = 29e.1\n")
    result = tool("--budget", "200", "--lane", str(lane_run), "--", *signing(lane_run))
    assert result.returncode == 1
    assert "could not be read" in result.stderr and "cpu_s" in result.stderr
    assert "times the typical lane" not in result.stdout


def test_ratio_of_an_earlier_run_fails(lane_run):
    result = tool("--lane", str(lane_run), "--", "true")
    assert result.returncode == 1
    assert "older than this run" in result.stderr


def test_unread_ratio_keeps_the_command_status(lane_run):
    (lane_run / "report.json").unlink()
    result = tool("--budget", "200", "--lane", str(lane_run), "--", sys.executable, "-c",
                  "import sys; sys.exit(2)")
    assert result.returncode == 2
    assert "ratio to the typical lane's CPU could not be read" in result.stderr
    assert "CPU minutes in" in result.stdout


def test_ratio_after_a_failed_command_is_printed(lane_run):
    result = tool("--lane", str(lane_run), "--", *signing(lane_run, status=3))
    assert result.returncode == 3
    assert "times the typical lane's 1200.5 CPU s" in result.stdout


@pytest.mark.parametrize("budget", ["0", "-200", "nan", "many"])
def test_bad_budget_fails(budget):
    assert tool("--budget", budget, "--", "true").returncode != 0
