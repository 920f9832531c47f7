# ----------------------------------------------------------------------------
# test_txmeas_cpu.py    CPU seconds of benches and ngspice runs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu  # noqa: E402

SCRIPT = ROOT / "benches" / "ngspice_cpu.sh"
TICKS = int(subprocess.run(["getconf", "CLK_TCK"], capture_output=True, text=True,
                           check=True).stdout)

BURN = """
import time
while time.process_time() < {seconds}:
    pass
"""


def burn(seconds):
    subprocess.run([sys.executable, "-c", BURN.format(seconds=seconds)], check=True)


def waited(command, **options):
    """Run command; its CPU seconds with every descendant it waited for."""
    process = subprocess.Popen(command, **options)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


# ---- command benches ---------------------------------------------------------

def test_burning_child_is_counted():
    before = cpu.process_seconds()
    burn(0.6)
    assert 0.55 < cpu.process_seconds() - before < 0.85


def test_sleeping_child_adds_little():
    before = cpu.process_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    assert cpu.process_seconds() - before < 0.2


def test_emit_prints_a_figure(capsys):
    cpu.emit()
    name, equals, value = capsys.readouterr().out.split()
    assert (name, equals) == ("cpu_s", "=")
    assert 0.0 < float(value) < 600.0


# ---- reader ------------------------------------------------------------------

def record(path, utime, stime, clk_tck, pid=4242):
    path.write_text(f"pid = {pid}\nutime_ticks = {utime}\nstime_ticks = {stime}\nclk_tck = {clk_tck}\n")
    return path


@pytest.mark.parametrize("utime, stime, clk_tck, seconds", [
    (1234, 66, 100, 13.0),
    (0, 300, 100, 3.0),
    (300, 0, 100, 3.0),
    (1234, 66, 250, 5.2),
])
def test_reader_known_answer(tmp_path, utime, stime, clk_tck, seconds):
    path = record(tmp_path / "ngspice_cpu.txt", utime, stime, clk_tck)
    assert cpu.ngspice_seconds(path) == pytest.approx(seconds)


def test_reader_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        cpu.ngspice_seconds(tmp_path / "ngspice_cpu.txt")


@pytest.mark.parametrize("text", [
    "",
    "pid = 4242\nutime_ticks = 12x\nstime_ticks = 3\nclk_tck = 100\n",
    "pid = 4242\nutime_ticks = -12\nstime_ticks = 3\nclk_tck = 100\n",
    "pid = 4242\nutime_ticks = 12\nstime_ticks = 3\n",
    "pid = 4242\nutime_ticks = 12\nstime_ticks = 3\nclk_tck = 0\n",
    "pid = 4242\nutime_ticks = 12\nutime_ticks = 12\nstime_ticks = 3\nclk_tck = 100\n",
    "pid = 4242\nutime_ticks = 12\nstime_ticks = 3\nclk_tck = 100\ncutime_ticks = 5\n",
    "pid = 1\nutime_ticks = 12\nstime_ticks = 3\nclk_tck = 100\n",
    "ngspice_cpu: no ngspice process above 77\n",
])
def test_reader_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ngspice_cpu.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        cpu.ngspice_seconds(path)


def test_emit_ngspice(tmp_path, capsys):
    record(tmp_path / cpu.NGSPICE_FILE, 150, 25, 100)
    cpu.emit_ngspice(tmp_path)
    assert capsys.readouterr().out == "cpu_s = 1.75\n"


# ---- script on a made-up /proc -----------------------------------------------

def fake_process(proc, pid, comm, ppid, utime=0, stime=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text(comm + "\n")
    fields = ["S", ppid, pid, pid, 0, -1, 4194560, 100, 0, 0, 0, utime, stime, 7, 9, 20, 0, 1, 0]
    (folder / "stat").write_text(f"{pid} ({comm}) " + " ".join(map(str, fields)) + "\n")


def run_script(folder, proc):
    return subprocess.run([str(SCRIPT)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "NGSPICE_CPU_PROC": str(proc)})


def test_script_walks_to_ngspice(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, os.getpid(), "sh (odd) name", 501)
    fake_process(proc, 501, "sh", 500)
    fake_process(proc, 500, "ngspice", 400, utime=1234, stime=66)
    fake_process(proc, 400, "make", 1, utime=99999, stime=99999)
    result = run_script(tmp_path, proc)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / cpu.NGSPICE_FILE).read_text()
    assert "pid = 500\n" in text
    assert cpu.ngspice_seconds(tmp_path / cpu.NGSPICE_FILE) == pytest.approx(1300 / TICKS)


def test_script_without_ngspice_fails(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, os.getpid(), "sh", 501)
    fake_process(proc, 501, "make", 1, utime=500, stime=5)
    (tmp_path / cpu.NGSPICE_FILE).write_text("pid = 9\nutime_ticks = 1\nstime_ticks = 1\nclk_tck = 100\n")
    result = run_script(tmp_path, proc)
    assert result.returncode != 0
    assert "no ngspice" in result.stderr
    assert not (tmp_path / cpu.NGSPICE_FILE).exists()


def test_script_with_garbled_stat_fails(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, os.getpid(), "sh", 500)
    (proc / "500").mkdir()
    (proc / "500" / "comm").write_text("ngspice\n")
    (proc / "500" / "stat").write_text("500 (ngspice) S 400 500\n")
    result = run_script(tmp_path, proc)
    assert result.returncode != 0
    assert not (tmp_path / cpu.NGSPICE_FILE).exists()


# ---- script under real processes ---------------------------------------------
# A shell script named ngspice stands in for the simulator: its comm is the
# script's name, and it calls the script through sh -c as system() does.

FAKE_NGSPICE = """#!/bin/sh
i=0
while [ $i -lt {loops} ]; do i=$((i + 1)); done
sleep {sleep}
sh -c '{script}'
"""


@pytest.mark.parametrize("loops, sleep", [(200000, 0), (0, 0.5)])
def test_script_under_a_process_named_ngspice(tmp_path, loops, sleep):
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(loops=loops, sleep=sleep, script=SCRIPT))
    fake.chmod(0o755)
    code, total = waited([str(fake)], cwd=tmp_path)
    assert code == 0
    recorded = cpu.ngspice_seconds(tmp_path / cpu.NGSPICE_FILE)

    # The total also holds the script's own few processes
    assert total - 0.08 < recorded <= total + 1.0 / TICKS
    if loops == 0:
        assert recorded < 0.05


def test_script_outside_ngspice_fails(tmp_path):
    result = subprocess.run(["sh", "-c", str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / cpu.NGSPICE_FILE).exists()


DECK = """cpu trial: RC low-pass on a fast pulse
R1 a b 1k
C1 b 0 1p
V1 a 0 pulse(0 1 0 10p 10p 50p 100p)
.control
set num_threads=1
tran 0.1p 6n
shell {script}
.endc
.end
"""


def test_script_in_ngspice_batch(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.format(script=SCRIPT))
    code, total = waited(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert code == 0
    recorded = cpu.ngspice_seconds(tmp_path / cpu.NGSPICE_FILE)
    assert total - 0.1 < recorded <= total + 1.0 / TICKS
    assert recorded > 0.05
