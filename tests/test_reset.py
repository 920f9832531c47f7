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
wrong_values = 0
reset_checks = 144
benches/logic/reset_tb.sv:148: $finish called at 1024000 (1ps)
"""

TWO_UNKNOWN = """\
unknown: word8[3]
unknown: prdata[15]
unknown_outputs = 2
wrong_values = 0
reset_checks = 144
"""

ONE_WRONG = """\
unknown_outputs = 0
wrong: parameter_swing
wrong_values = 1
reset_checks = 144
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_clean():
    assert reset_bench.parse(CLEAN) == {"unknown_outputs": 0, "wrong_values": 0, "reset_checks": 144}


def test_parse_counts_unknown_bits():
    assert reset_bench.parse(TWO_UNKNOWN) == {"unknown_outputs": 2, "wrong_values": 0, "reset_checks": 144}


def test_parse_counts_wrong_values():
    assert reset_bench.parse(ONE_WRONG) == {"unknown_outputs": 0, "wrong_values": 1, "reset_checks": 144}


@pytest.mark.parametrize("text", [
    "unknown_outputs = x\nwrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs = 0 bits\nwrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs = -1\nwrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs =\nwrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs = 0\nwrong_values = 0\nreset_checks = 1.5e2\n",
    "unknown_outputs = 0\nwrong_values = 0x1\nreset_checks = 144\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nwrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs = 0\nwrong_values = 0\nwrong_values = 0\nreset_checks = 144\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(ResetError):
        reset_bench.parse(text)


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 144\n",
    "unknown_outputs = 0\nwrong_values = 0\n",
    "unknown_outputs = 0\nreset_checks = 144\n",
    "wrong_values = 0\nreset_checks = 144\n",
    "unknown_outputs = 0\nwrong_values = 0\nreset_checks = 0\n",
])
def test_parse_rejects_missing(text):
    with pytest.raises(ResetError):
        reset_bench.parse(text)


def test_parse_rejects_count_unlike_list():
    with pytest.raises(ResetError):
        reset_bench.parse("unknown: word8[0]\nunknown_outputs = 0\nwrong_values = 0\nreset_checks = 144\n")
    with pytest.raises(ResetError):
        reset_bench.parse("unknown_outputs = 1\nwrong_values = 0\nreset_checks = 144\n")
    with pytest.raises(ResetError):
        reset_bench.parse("unknown_outputs = 0\nwrong: swing\nwrong_values = 0\nreset_checks = 144\n")
    with pytest.raises(ResetError):
        reset_bench.parse("unknown_outputs = 0\nwrong_values = 2\nwrong: swing\nreset_checks = 144\n")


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
    assert total["wrong_values"] == 0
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


def patched_rtl(folder, name, old, new):
    rtl = rtl_copy(folder)
    source = rtl / name
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    return rtl


def test_swing_without_reset_value_is_caught(tmp_path):
    # The swing code in use loses its reset value, so its four bits are unknown
    # through reset everywhere. With the driver on from reset no edge loads it,
    # and SWING reads the unknown code in both builds.
    rtl = patched_rtl(tmp_path, "tx_sequencer.sv", "      swing      <= swing_init;\n", "")
    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 6 * 4 + 2 * 4
    assert total["wrong_values"] == 6 * 2 + 2


def test_swing_plusarg_ignored_is_caught(tmp_path):
    # +swing=5 of the operating-point start has no effect, so both copies keep
    # their parameter, and SWING reads 11, in both builds
    rtl = patched_rtl(tmp_path, "tx_sequencer.sv", 'plusargs("swing=%d"', 'plusargs("swing_code=%d"')
    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 0
    assert total["wrong_values"] == 2 * 3


def test_swing_parameter_dropped_is_caught(tmp_path):
    # tx_logic hands its sequencer the default in place of SWING, so the copy
    # with SWING 4 starts at 11 wherever no plusarg sets it
    rtl = patched_rtl(tmp_path, "tx_logic.sv", "    .SWING         (SWING)", "    .SWING         (4'd11)")
    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 0
    assert total["wrong_values"] == 2 * 2


def test_swing_read_of_the_held_code_is_caught(tmp_path):
    # SWING reading the write data instead of the code in use reads 0 here
    rtl = patched_rtl(tmp_path, "tx_regs.sv", "read_value = {12'd0, swing};", "read_value = {12'd0, swing_data};")
    total = reset_bench.measure(rtl, tmp_path / "run")
    assert total["unknown_outputs"] == 0
    assert total["wrong_values"] == 6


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
