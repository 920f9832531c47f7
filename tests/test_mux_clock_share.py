# ----------------------------------------------------------------------------
# test_mux_clock_share.py    clock share measurement of the MUX supply
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "mux_clock_share.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def measurement():
    """The deck's run section, from its parameters to the end."""
    text = DECK.read_text()
    start = text.index(".param rate")
    return text[start:]


def known_deck(clock_load, core_load, core_pulse=True):
    lines = ["mux clock share on known loads", "Vclk vclk 0 {vdd}"]
    if core_load is not None:
        lines.append("Vcore vcore 0 {vdd}")
        lines.append(f"Rcore vcore 0 {core_load}")
        if core_pulse:
            # 1 mA for 400 ps of each 800 ps cycle, 0.5 mA on average
            lines.append("Icore vcore 0 PULSE(0 1m 0 1p 1p 399p 800p)")
    lines.append(f"Rclk vclk 0 {clock_load}")
    return "\n".join(lines) + "\n" + measurement()


def run(tmp_path, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "spicerun"), "typical", str(path),
                             str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_known_currents(tmp_path):
    # 1.2 V over 1.2 kohm on the clocks, 0.25 mA plus a 0.5 mA pulse on the cores
    code, figures = run(tmp_path, known_deck("1.2k", "4.8k"))
    assert code == 0
    assert figures["clock_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["core_ma"] == pytest.approx(0.75, rel=2e-3)
    assert figures["mux_ma"] == pytest.approx(1.75, rel=2e-3)
    assert figures["clock_pj"] == pytest.approx(0.48, rel=1e-3)
    assert figures["core_pj"] == pytest.approx(0.36, rel=2e-3)
    assert figures["clock_frac"] == pytest.approx(1.0 / 1.75, rel=2e-3)


def test_supplies_kept_apart(tmp_path):
    # the loads swapped over, so a swapped pair of figures shows
    code, figures = run(tmp_path, known_deck("1.6k", "1.2k", core_pulse=False))
    assert code == 0
    assert figures["clock_ma"] == pytest.approx(0.75, rel=1e-3)
    assert figures["core_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["clock_frac"] == pytest.approx(0.75 / 1.75, rel=1e-3)


def test_missing_supply_fails(tmp_path):
    code, figures = run(tmp_path, known_deck("1.2k", None))
    assert code != 0
    assert "clock_frac" not in figures
