# ----------------------------------------------------------------------------
# test_signoff_env.py    command bench reader of the signoff environment
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import signoff_env  # noqa: E402


@pytest.fixture
def given(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    values = {
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR":     str(tmp_path / "run"),
        "SIGNOFF_VDD":     "1.14",
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_complete_environment(given):
    header, netlist, run_dir, vdd = signoff_env.read("lane")
    assert header == Path(given["SIGNOFF_HEADER"])
    assert netlist == Path(given["SIGNOFF_NETLIST"])
    assert run_dir == Path(given["SIGNOFF_DIR"])
    assert vdd == 1.14


@pytest.mark.parametrize("name", signoff_env.NEEDED)
def test_missing_variable(given, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SystemExit, match=f"^duty: missing environment {name}$"):
        signoff_env.read("duty")


def test_empty_variable_counts_as_missing(given, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(SystemExit, match="^model: missing environment SIGNOFF_DIR, SIGNOFF_VDD$"):
        signoff_env.read("model")


@pytest.mark.parametrize("name", signoff_env.FILES)
def test_named_file_absent(given, monkeypatch, tmp_path, name):
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    with pytest.raises(SystemExit, match=f"^lane: {name} names no file$"):
        signoff_env.read("lane")


def test_garbled_supply(given, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1,2")
    with pytest.raises(ValueError):
        signoff_env.read("lane")


@pytest.mark.parametrize("value", ["nan", "inf", "-1.2", "0"])
def test_supply_out_of_range(given, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(ValueError, match="no supply"):
        signoff_env.read("lane")


def test_local_run_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(signoff_env, "ROOT", tmp_path)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "mux.sp").write_text("* mux\n")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header, netlist, run_dir, vdd = signoff_env.local("model", "slow", ["mux"])
    assert run_dir == tmp_path / "build" / "model" / "slow"
    assert vdd == pytest.approx(1.14)
    assert netlist.read_text() == "* mux\n"
    assert ".temp 125" in header.read_text()
    assert (run_dir / ".spiceinit").is_file()


def test_local_extracted_netlist_replaces_the_schematic(monkeypatch, tmp_path):
    monkeypatch.setattr(signoff_env, "ROOT", tmp_path)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "mux.sp").write_text("* mux schematic\n")
    (tmp_path / "circuits" / "bias.sp").write_text("* bias\n")
    extracted = tmp_path / "mux_merged.spice"
    extracted.write_text("* mux extracted\n")
    _, netlist, _, _ = signoff_env.local("lane", "typical", ["bias", "mux"], {"mux": extracted})
    assert netlist.read_text() == "* bias\n* mux extracted\n"
    with pytest.raises(SystemExit, match="no netlist"):
        signoff_env.local("lane", "typical", ["bias", "mux"], {"mux": tmp_path / "absent.spice"})
