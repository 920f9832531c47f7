# ----------------------------------------------------------------------------
# test_cpu_run.py    CPU minutes of a command tree and its phase log
# ----------------------------------------------------------------------------

import importlib.util
import re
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
