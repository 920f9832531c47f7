# ----------------------------------------------------------------------------
# test_channel_bench.py    channel bench over both channel files
# ----------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def printed(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        assert match, f"not a figure: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models needed by a passive channel\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """Figures of one bench run over both channels."""
    folder = tmp_path_factory.mktemp("channel_bench")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = folder / f"{name}.spice"
            path.write_text("* empty\n")
            patch.setenv(name, str(path))
        patch.setenv("SIGNOFF_DIR", str(folder / "run"))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            code = bench.main()
    return code, printed(output.getvalue()), folder / "run"


def test_both_channels_are_printed_with_their_own_losses(both):
    code, found, run_dir = both
    assert code == 0
    assert found["loss_db"] == pytest.approx(9.25, abs=0.01)
    assert found["short_loss_db"] == pytest.approx(3.12, abs=0.01)
    assert found["delay_ns"] - found["short_delay_ns"] == pytest.approx(0.170 * 6.75, abs=0.02)
    for prefix in ("", "short_"):
        assert found[f"{prefix}pulse_error_pct"] < 1
        assert found[f"{prefix}peak_time_error_ps"] < 2
    assert "cpu_s" in found
    assert (run_dir / "channel").is_dir() and (run_dir / "short").is_dir()


def test_a_broken_short_channel_fails_after_the_long_one_is_printed(environment, monkeypatch, capsys):
    broken = environment / "short.sp"
    broken.write_text(".subckt channel inp inn outp outn\nR1 inp outp\n.ends channel\n")
    monkeypatch.setattr(bench, "CHANNELS", (("", bench.decks.CHANNEL), ("short_", broken)))
    assert bench.main() == 1
    captured = capsys.readouterr()
    found = printed(captured.out)
    assert "loss_db" in found and "short_loss_db" not in found and "cpu_s" not in found
    assert "channel_bench:" in captured.err


def test_a_missing_channel_file_fails(environment, monkeypatch, capsys):
    monkeypatch.setattr(bench, "CHANNELS", (("short_", environment / "absent.sp"),))
    assert bench.main() == 1
    assert printed(capsys.readouterr().out) == {}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.main()
