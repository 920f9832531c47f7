# ----------------------------------------------------------------------------
# test_merge_fingers.py    tests of the finger merge of extracted netlists
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers as merger  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_magic.spice"
TOOL = ROOT / "tools" / "merge_fingers.py"


def merged_case():
    text, before, after = merger.merge_netlist(CASE.read_text())
    devices = {}
    for line in text.splitlines():
        device = merger.mos_device(line)
        if device:
            devices[device["name"]] = device
    return text, before, after, devices


def number(device, key):
    return merger.value(device["params"][key])


# ---- values ------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("2u", 2e-6), ("0.38p", 0.38e-12), ("1e-15", 1e-15), ("5meg", 5e6),
    ("4.68U", 4.68e-6), ("3m", 3e-3), ("10", 10.0), (".5n", 0.5e-9)])
def test_value_scales(text, expected):
    assert merger.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u2", "2..u", "abc", "-"])
def test_value_refuses_garbage(text):
    with pytest.raises(merger.NetlistError):
        merger.value(text)


@pytest.mark.parametrize("number", [0.455e-12, 2.955e-6, 1.74e-12 / 3, 0.13e-6, 4.0, 1e-15])
def test_spice_number_round_trip(number):
    assert merger.value(merger.spice_number(number)) == pytest.approx(number, rel=1e-8)


# ---- merging -----------------------------------------------------------------

def test_counts():
    _, before, after, devices = merged_case()
    assert (before, after) == (7, 4)
    assert sorted(devices) == ["X0", "X2", "X7", "X8"]


def test_flipped_finger_keeps_areas_on_their_nets():
    # X1 is drawn from tail to outn, so its as (0.68p) belongs to outn.
    _, _, _, devices = merged_case()
    first = devices["X0"]
    assert first["nodes"] == ["outn", "inp", "tail", "vss"]
    assert first["params"]["m"] == "3"
    assert number(first, "w") == pytest.approx(2e-6)
    assert number(first, "ad") == pytest.approx((0.68 + 0.68 + 0.38) / 3 * 1e-12, rel=1e-8)
    assert number(first, "as") == pytest.approx(0.38e-12, rel=1e-8)
    assert number(first, "pd") == pytest.approx((4.68 + 4.68 + 2.38) / 3 * 1e-6, rel=1e-8)
    assert number(first, "ps") == pytest.approx(2.38e-6, rel=1e-8)


def test_continued_line_is_merged():
    _, _, _, devices = merged_case()
    second = devices["X2"]
    assert second["nodes"] == ["outp", "inn", "tail", "vss"]
    assert second["params"]["m"] == "2"
    assert number(second, "ad") == pytest.approx((0.38 + 0.68) / 2 * 1e-12, rel=1e-8)
    assert number(second, "as") == pytest.approx(0.38e-12, rel=1e-8)
    assert number(second, "pd") == pytest.approx((2.38 + 4.68) / 2 * 1e-6, rel=1e-8)


def test_other_width_and_model_stay_apart():
    _, _, _, devices = merged_case()
    assert devices["X8"]["params"]["m"] == "1"
    assert number(devices["X8"], "w") == pytest.approx(1e-6)
    assert devices["X7"]["model"] == "sg13_lv_pmos"


def test_other_lines_kept_in_order():
    text, _, _, _ = merged_case()
    kept = [line for line in text.splitlines() if not line.startswith("X") or "rppd" in line]
    assert kept == [
        "* latch pair, extracted by Magic",
        ".subckt pair inp inn outp outn tail vdd vss",
        "X4 vdd vss outp vss rppd l=5u w=1u b=0",
        "X6 vdd vss outn vss rppd l=5u w=1u b=0",
        "Cw0 outp outn 1.2e-15",
        "Cw1 tail vss 4.5e-15",
        "Rfloat0 net_1_2 0 1e15",
        ".ends",
    ]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_existing_multipliers_weight_the_mean(order):
    lines = ["Xa d g s b sg13_lv_nmos w=2u l=0.13u m=2 ad=0.3p as=0.5p pd=1u ps=3u",
             "Xb d g s b sg13_lv_nmos w=2u l=0.13u ad=0.9p as=0.2p pd=4u ps=6u"]
    text = "\n".join(lines[k] for k in order) + "\n"
    merged, before, after = merger.merge_netlist(text)
    device = merger.mos_device(merged.splitlines()[0])
    assert (before, after) == (2, 1)
    assert device["params"]["m"] == "3"
    assert number(device, "ad") == pytest.approx((2 * 0.3 + 0.9) / 3 * 1e-12, rel=1e-8)
    assert number(device, "as") == pytest.approx((2 * 0.5 + 0.2) / 3 * 1e-12, rel=1e-8)
    assert number(device, "ps") == pytest.approx((2 * 3 + 6) / 3 * 1e-6, rel=1e-8)


def test_subcircuits_stay_apart():
    text = "\n".join([
        ".subckt one d g s b",
        "X1 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u",
        ".ends",
        ".subckt two d g s b",
        "X1 d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u",
        ".ends"]) + "\n"
    _, before, after = merger.merge_netlist(text)
    assert (before, after) == (2, 2)


# ---- check of the merged netlist ----------------------------------------------

X0_GROUP = "pair: sg13_lv_nmos d/s outn,tail g inp b vss l=130n"
X2_GROUP = "pair: sg13_lv_nmos d/s outp,tail g inn b vss l=130n"
X7_GROUP = "pair: sg13_lv_pmos d/s outp,vdd g vdd b vdd l=1u"


def spoiled(old, new):
    text = merged_case()[0]
    assert text.count(old) == 1
    return merger.check_merge(CASE.read_text(), text.replace(old, new))


def test_check_passes_on_case():
    assert merger.check_merge(CASE.read_text(), merged_case()[0]) == []


@pytest.mark.parametrize("old, new, group, merged, magic", [
    ("X0 outn inp tail vss sg13_lv_nmos w=2u", "X0 outn inp tail vss sg13_lv_nmos w=2.1u",
     X0_GROUP, "7.3u", "7u"),
    ("X0 outn inp tail vss sg13_lv_nmos w=2u", "X0 outn inp tail vss sg13_lv_nmos w=1.9u",
     X0_GROUP, "6.7u", "7u"),
    ("w=1u l=0.13u m=1", "w=1.05u l=0.13u m=1", X0_GROUP, "7.05u", "7u"),
    ("w=0.15u l=1u m=1", "w=0.14u l=1u m=1", X7_GROUP, "140n", "150n"),
    ("w=2u l=0.13u m=2", "w=2u l=0.13u m=3", X2_GROUP, "6u", "4u"),
])
def test_check_finds_changed_width(old, new, group, merged, magic):
    problems = spoiled(old, new)
    assert problems == [f"{group}: total width {merged} against Magic's {magic}"]


def test_check_finds_dropped_capacitor():
    problems = spoiled("Cw1 tail vss 4.5e-15\n", "")
    assert problems == ["pair: capacitor dropped: Cw1 tail vss 4.5e-15"]


def test_check_finds_changed_capacitor():
    problems = spoiled("Cw0 outp outn 1.2e-15", "Cw0 outp outn 1.3e-15")
    assert problems == ["pair: capacitor dropped: Cw0 outp outn 1.2e-15"]


def test_check_finds_missing_group():
    problems = spoiled("X2 outp inn tail vss", "* X2 outp inn tail vss")
    assert problems == [f"{X2_GROUP}: missing from the merged netlist"]


def test_check_finds_device_on_other_net():
    problems = spoiled("X2 outp inn tail vss", "X2 outp inp tail vss")
    assert problems == [f"{X2_GROUP}: missing from the merged netlist",
                        "pair: sg13_lv_nmos d/s outp,tail g inp b vss l=130n: "
                        "not in Magic's netlist"]


def test_check_keeps_groups_of_subcircuits_apart():
    magic = CASE.read_text()
    moved = magic.replace(".subckt pair", ".subckt other")
    assert merger.check_merge(magic, merged_case()[0].replace(".subckt pair", ".subckt other"))
    assert merger.check_merge(moved, merged_case()[0])


@pytest.mark.parametrize("old, new", [
    ("w=2u l=0.13u m=2", "w= l=0.13u m=2"),
    ("w=2u l=0.13u m=2", "w=2u l=0.13u m=two"),
    ("w=2u l=0.13u m=2", "w=2u l=0.13u m=-2"),
    ("X2 outp inn tail vss", "X2 outp inn tail"),
])
def test_check_refuses_garbled_device(old, new):
    with pytest.raises(merger.NetlistError):
        spoiled(old, new)


@pytest.mark.parametrize("bad, says", [
    ("X0 outn inp tail vss sg13_lv_nmos w=2u l=0.13u m=2", X0_GROUP),
    ("X0 outn inp tail vss sg13_lv_nmos w=2u l=0.13u m=3 broken=", "garbled parameter"),
])
def test_command_line_refuses_bad_merge(tmp_path, monkeypatch, bad, says):
    good = merged_case()[0]
    monkeypatch.setattr(merger, "merge_netlist",
                        lambda text: (good.replace(good.splitlines()[2].split(" ad=")[0], bad),
                                      7, 4))
    target = tmp_path / "merged.spice"
    target.write_text("stale\n")
    with pytest.raises(SystemExit) as stop:
        merger.main([str(CASE), str(target)])
    assert stop.value.code != 0
    assert f"merge_fingers: {CASE}:" in str(stop.value.code)
    assert says in str(stop.value.code)
    assert not target.exists()


# ---- bad input ---------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X1 d g s sg13_lv_nmos w=2u l=0.13u",
    "X1 d g s b sg13_lv_nmos l=0.13u",
    "X1 d g s b sg13_lv_nmos w=2u l=",
    "X1 d g s b sg13_lv_nmos w=2x2u l=0.13u",
    "X1 d g s b sg13_lv_nmos w=2u l=0.13u m=1.5",
])
def test_garbled_device_fails(line):
    with pytest.raises(merger.NetlistError):
        merger.merge_netlist(line + "\nX2 d g s b sg13_lv_nmos w=2u l=0.13u m=1\n")


def test_no_device_fails():
    with pytest.raises(merger.NetlistError):
        merger.merge_netlist("* empty\nCw0 a b 1f\n")


def test_orphan_continuation_fails():
    with pytest.raises(merger.NetlistError):
        merger.merge_netlist("+ w=2u\n")


def test_command_line(tmp_path):
    target = tmp_path / "out" / "pair.spice"
    result = subprocess.run([sys.executable, str(TOOL), str(CASE), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "7 fingers into 4 devices" in result.stdout
    assert target.read_text() == merged_case()[0]


def test_command_line_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_line_garbled_input(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X1 d g s b sg13_lv_nmos w=2u\n")
    result = subprocess.run([sys.executable, str(TOOL), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no l" in result.stderr
