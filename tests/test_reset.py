# ----------------------------------------------------------------------------
# test_reset.py    reset test parsing and its reach on planted faults
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_bench)

ResetError = reset_bench.ResetError

CLEAN = """\
unknown_outputs = 0
reset_checks = 144
benches/logic/reset_tb.sv:148: $finish called at 1024000 (1ps)
"""

TWO_UNKNOWN = """\
unknown: word8[3]
unknown: prdata[15]
unknown_outputs = 2
reset_checks = 144
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_clean():
    assert reset_bench.parse(CLEAN) == {"unknown_outputs": 0, "reset_checks": 144}


def test_parse_counts_unknown_bits():
    assert reset_bench.parse(TWO_UNKNOWN) == {"unknown_outputs": 2, "reset_checks": 144}


@pytest.mark.parametrize("text", [
    "unknown_outputs = x\nreset_checks = 144\n",
    "unknown_outputs = 0 bits\nreset_checks = 144\n",
    "unknown_outputs = -1\nreset_checks = 144\n",
    "unknown_outputs =\nreset_checks = 144\n",
    "unknown_outputs = 0\nreset_checks = 1.5e2\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nreset_checks = 144\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(ResetError):
        reset_bench.parse(text)


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 144\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nreset_checks = 0\n",
])
def test_parse_rejects_missing(text):
    with pytest.raises(ResetError):
        reset_bench.parse(text)


def test_parse_rejects_count_unlike_list():
    with pytest.raises(ResetError):
        reset_bench.parse("unknown: word8[0]\nunknown_outputs = 0\nreset_checks = 144\n")
    with pytest.raises(ResetError):
        reset_bench.parse("unknown_outputs = 1\nreset_checks = 144\n")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def rtl_copy(folder):
    target = folder / "rtl"
    shutil.copytree(ROOT / "rtl", target)
    return target


def test_design_has_no_unknown_output(tmp_path):
    total = reset_bench.measure(ROOT / "rtl", tmp_path / "run")
    assert total["unknown_outputs"] == 0
    assert total["reset_checks"] == 3 * 144 + 3 * 143


def test_word_without_reset_value_is_caught(tmp_path):
    # word8 loses its asynchronous reset value, so it waits for a ck312 edge
    rtl = rtl_copy(tmp_path)
    source = rtl / "tx_pattern.sv"
    text = source.read_text()
    line = "      word8  <= ALTERNATE;\n    end else begin"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "    end else begin"))

    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 6 * 8


def test_pre_without_reset_value_is_caught(tmp_path):
    # The pre code in use loses its reset value, so its three bits are unknown
    # through reset everywhere. With the driver on from reset no edge loads
    # it, and CODES reads the unknown code in both builds.
    rtl = rtl_copy(tmp_path)
    source = rtl / "tx_sequencer.sv"
    text = source.read_text()
    line = "      pre      <= pre_init;\n"
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))

    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 6 * 3 + 2 * 3


def test_ck312_reset_needing_an_edge_of_rst_n_is_caught(tmp_path):
    # The ck312 domain reset taken from rst_n as well holds no edge after time
    # 0 when rst_n starts low, so word8 stays unknown in the level build alone
    rtl = rtl_copy(tmp_path)
    source = rtl / "tx_logic.sv"
    text = source.read_text()
    line = "    .arst_n (!ser_rst),"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "    .arst_n (rst_n && !ser_rst),"))

    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 3 * 8


def test_failed_compile_exits_nonzero(tmp_path, capsys):
    rtl = rtl_copy(tmp_path)
    source = rtl / "tx_regs.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert reset_bench.main(["--rtl", str(rtl), "--work", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_missing_icarus_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset_bench.main(["--work", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_missing_result_line_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reset_bench, "run", lambda command, log, timeout=0: "")
    assert reset_bench.main(["--work", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
