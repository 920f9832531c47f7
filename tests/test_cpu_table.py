# ----------------------------------------------------------------------------
# test_cpu_table.py    CPU seconds by bench from sign-off run folders
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_table.py"
SPEC = importlib.util.spec_from_file_location("cpu_table", TOOL)
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)

CASES = ROOT / "tests" / "cases" / "cpu_runs"


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    return tmp_path / "runs"


def rows(text):
    """{(configuration, bench): (runs, seconds)} of a printed table."""
    found = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[(cells[0], cells[1])] = (cells[2], cells[3])
    return found


# ---- known answer ------------------------------------------------------------

def test_sums_over_corners_and_samples():
    table = rows(cpu_table.table([CASES / "tx", CASES / "mux"]))
    assert table[("tx", "driver")] == ("2", "398.7")
    assert table[("tx", "detector")] == ("2", "60.0")
    assert table[("tx", "logic")] == ("1", "10.7")
    assert table[("mux", "mux_alone")] == ("1", "45.0")


def test_command_bench_counts_its_last_line():
    table = rows(cpu_table.table([CASES / "tx"]))
    assert table[("tx", "lane")] == ("1", "1200.5")


def test_rerun_of_a_fault_is_its_own_row():
    table = rows(cpu_table.table([CASES / "tx"]))
    assert table[("tx", "logic (fault_logic)")] == ("1", "9.5")


def test_bench_without_cpu_s_is_not_printed_never_zero():
    text = cpu_table.table([CASES / "tx", CASES / "mux"])
    table = rows(text)
    assert table[("tx", "mux")] == ("1", "not printed")
    assert table[("all", "all benches")] == ("9", "1724.4 (1 of 9 runs not printed)")


def test_partly_printed_bench(runs):
    (runs / "tx" / "spec" / "driver" / "slow" / "post.log").write_text("deemph_max_db = 8.71\n")
    table = rows(cpu_table.table([runs / "tx"]))
    assert table[("tx", "driver")] == ("2", "not printed in 1 of 2 runs")


def test_script_prints_markdown():
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "tx"), str(CASES / "mux")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "| Configuration | Bench | Runs | CPU seconds |"
    assert "| mux | mux_alone | 1 | 45.0 |" in result.stdout


# ---- bad input ---------------------------------------------------------------

def test_missing_report_fails(runs):
    (runs / "tx" / "report.json").unlink()
    with pytest.raises(cpu_table.TableError, match="report.json"):
        cpu_table.table([runs / "tx"])


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "tx")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["", "{\"name\": \"tx\"", "[]", "{\"verdict\": \"PASS\"}"])
def test_garbled_report_fails(runs, text):
    (runs / "tx" / "report.json").write_text(text)
    with pytest.raises(cpu_table.TableError):
        cpu_table.table([runs / "tx"])


@pytest.mark.parametrize("line", ["cpu_s = fast", "cpu_s = nan", "cpu_s = -3.0", "cpu_s ="])
def test_garbled_cpu_line_fails(runs, line):
    (runs / "tx" / "spec" / "driver" / "slow" / "post.log").write_text(line + "\n")
    with pytest.raises(cpu_table.TableError, match="cpu_s"):
        cpu_table.table([runs / "tx"])


def test_run_without_benches_fails(runs):
    shutil.rmtree(runs / "mux" / "spec")
    with pytest.raises(cpu_table.TableError, match="no bench runs"):
        cpu_table.table([runs / "mux"])


# ---- typical lane --------------------------------------------------------------

def test_lane_known_answer():
    assert cpu_table.lane_seconds(CASES / "tx") == pytest.approx(1200.5)


def test_lane_not_taken_from_another_corner(runs):
    shutil.copytree(runs / "tx" / "spec" / "lane" / "typical", runs / "tx" / "spec" / "lane" / "slow")
    (runs / "tx" / "spec" / "lane" / "slow" / "command.log").write_text("cpu_s = 500.25\n")
    assert cpu_table.lane_seconds(runs / "tx") == pytest.approx(1200.5)


def test_lane_missing_report_fails(runs):
    (runs / "tx" / "report.json").unlink()
    with pytest.raises(cpu_table.TableError, match="report.json"):
        cpu_table.lane_seconds(runs / "tx")


def test_lane_missing_folder_fails(runs):
    shutil.rmtree(runs / "tx" / "spec" / "lane")
    with pytest.raises(cpu_table.TableError, match="no lane at typical"):
        cpu_table.lane_seconds(runs / "tx")


def test_lane_missing_figure_fails(runs):
    (runs / "tx" / "spec" / "lane" / "typical" / "command.log").write_text("errors = 0\n")
    with pytest.raises(cpu_table.TableError, match="no cpu_s"):
        cpu_table.lane_seconds(runs / "tx")


@pytest.mark.parametrize("line", ["cpu_s = 12OO.5", "cpu_s = inf", "cpu_s = -1200.5", "cpu_s = 0"])
def test_lane_garbled_figure_fails(runs, line):
    (runs / "tx" / "spec" / "lane" / "typical" / "command.log").write_text(line + "\n")
    with pytest.raises(cpu_table.TableError, match="cpu_s"):
        cpu_table.lane_seconds(runs / "tx")


def test_lane_of_an_earlier_run_fails(runs):
    report = runs / "tx" / "report.json"
    os.utime(report, (1e9, 1e9))
    with pytest.raises(cpu_table.TableError, match="older"):
        cpu_table.lane_seconds(runs / "tx", since=2e9)
    assert cpu_table.lane_seconds(runs / "tx", since=1e9) == pytest.approx(1200.5)
