# ----------------------------------------------------------------------------
# test_flow_reports.py    flow bench readers on known reports
# ----------------------------------------------------------------------------

import importlib.util
import json
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "flow.py"
SPEC = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

FIXTURES = ROOT / "tests" / "fixtures" / "flow"
CASES = ROOT / "tests" / "cases"


def fixture(name):
    return (FIXTURES / name).read_text()


# ----------------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------------

def test_slacks_of_a_real_run():
    slacks = flow.corner_slacks(fixture("6_corners.rpt"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(0.1184, abs=1e-9),
        ("slow", "hold"):  pytest.approx(0.2035, abs=1e-9),
        ("fast", "setup"): pytest.approx(0.7896, abs=1e-9),
        ("fast", "hold"):  pytest.approx(0.0530, abs=1e-9),
    }


def test_slacks_fast_sections_first_and_negative_worst():
    slacks = flow.corner_slacks((CASES / "flow_corners_fast_first.rpt").read_text())
    assert slacks[("fast", "setup")] == pytest.approx(0.40)
    assert slacks[("fast", "hold")] == pytest.approx(-0.03)
    assert slacks[("slow", "setup")] == pytest.approx(-0.15)
    assert slacks[("slow", "hold")] == pytest.approx(0.12)


def test_slacks_worst_path_in_either_order():
    text = (CASES / "flow_corners_fast_first.rpt").read_text()
    head, body = text.split("\n\n", 1)
    sections = body.split("==== ")[1:]
    swapped = []
    for section in sections:
        title, paths = section.split("\n", 1)
        first, second = paths.strip().split("\n\n")
        swapped.append(f"==== {title}\n{second}\n\n{first}\n")
    slacks = flow.corner_slacks(head + "\n\n" + "\n".join(swapped))
    assert slacks == flow.corner_slacks(text)


def test_slacks_missing_corner_fails():
    text = fixture("6_corners.rpt")
    cut = text.index("==== fast setup")
    with pytest.raises(flow.FlowError, match="no fast setup section"):
        flow.corner_slacks(text[:cut])


def test_slacks_path_of_the_wrong_corner_fails():
    text = fixture("6_corners.rpt").replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow.FlowError, match="a slow max path under fast setup"):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("0.1184   slack (MET)", "0.11x84   slack (MET)"),
    ("0.1184   slack (MET)", "nan   slack (MET)"),
    ("==== slow hold", "==== slow hld"),
])
def test_slacks_garbled_report_fails(old, new):
    text = fixture("6_corners.rpt")
    assert old in text
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.corner_slacks(text.replace(old, new, 1))


def test_slacks_error_in_report_fails():
    error = "Error: sta-0452 corner fast not found.\n"
    text = fixture("6_corners.rpt").replace("==== fast hold\n", "==== fast hold\n" + error)
    with pytest.raises(flow.FlowError, match="Error: sta-0452"):
        flow.corner_slacks(text)


def test_slacks_empty_section_fails():
    text = "corners slow fast\n"
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            text += f"==== {corner} {check}\nNo paths found.\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_of_a_real_run():
    assert flow.derate_pct(fixture("6_final.sdc")) == pytest.approx(5.0, abs=1e-6)


def test_derate_least_of_early_and_late():
    text = ("set_timing_derate -early 0.97 -cell_delay\n"
            "set_timing_derate -late 1.08 -cell_delay\n"
            "set_timing_derate -early 0.90 -net_delay\n"
            "set_timing_derate -late 1.10 -net_delay\n")
    assert flow.derate_pct(text) == pytest.approx(3.0)
    mirrored = text.replace("0.97", "0.92").replace("1.08", "1.02")
    assert flow.derate_pct(mirrored) == pytest.approx(2.0)


def test_derate_on_a_subset_lowers_the_figure():
    text = fixture("6_final.sdc") + "set_timing_derate -late -clock 1.0200\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)


def test_derate_missing_net_side_fails():
    text = "set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05 -cell_delay\n"
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct(text)


def test_derate_absent_fails():
    with pytest.raises(flow.FlowError, match="no global derate"):
        flow.derate_pct("create_clock -name ck312 -period 3.2 [get_ports ck312]\n")


def test_derate_garbled_factor_fails():
    text = fixture("6_final.sdc").replace("0.9500", "O.95")
    with pytest.raises(flow.FlowError, match="garbled derate factor"):
        flow.derate_pct(text)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_violations_of_a_real_run():
    assert flow.route_violations(fixture("5_2_route.json"), fixture("5_2_route.log")) == 0


def test_route_violations_known_count():
    metrics = json.dumps({flow.ROUTE_METRIC: 12})
    log = ("[INFO DRT-0199]   Number of violations = 40.\n"
           "[INFO DRT-0199]   Number of violations = 12.\n")
    assert flow.route_violations(metrics, log) == 12


def test_route_violations_disagreeing_log_fails():
    metrics = json.dumps({flow.ROUTE_METRIC: 0})
    with pytest.raises(flow.FlowError, match="ends with 3"):
        flow.route_violations(metrics, "[INFO DRT-0199]   Number of violations = 3.\n")


@pytest.mark.parametrize("metrics", ["{", json.dumps({}), json.dumps({flow.ROUTE_METRIC: "0"}),
                                     json.dumps({flow.ROUTE_METRIC: -1})])
def test_route_violations_garbled_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, fixture("5_2_route.log"))


def test_route_violations_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(fixture("5_2_route.json"), "[INFO DRT-0267] cpu time = 00:00:54\n")


# ----------------------------------------------------------------------------
# Run folder and flow
# ----------------------------------------------------------------------------

def finished_run(work):
    logs = work / "logs" / flow.STAGE_PATH
    results = work / "results" / flow.STAGE_PATH
    reports = work / "reports" / flow.STAGE_PATH
    for folder in (logs, results, reports):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(fixture("5_2_route.json"))
    (logs / "5_2_route.log").write_text(fixture("5_2_route.log"))
    (results / "6_final.sdc").write_text(fixture("6_final.sdc"))
    (reports / "6_corners.rpt").write_text(fixture("6_corners.rpt"))
    return reports


def test_measure_reads_every_figure(tmp_path):
    finished_run(tmp_path)
    values = flow.measure(tmp_path)
    assert values["route_violations"] == 0
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1184)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0530)


def test_measure_missing_report_fails(tmp_path):
    reports = finished_run(tmp_path)
    (reports / "6_corners.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.measure(tmp_path)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'make: *** [do-5_2_route] Error 1'\nexit 2\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    finished_run(tmp_path / "work")
    monkeypatch.setattr(flow, "FLOW_SCRIPT", script)
    assert flow.main(["--work", str(tmp_path / "work")]) == 1


def test_flow_time_out_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nsleep 5\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(flow, "FLOW_SCRIPT", script)
    with pytest.raises(flow.FlowError, match="ran past"):
        flow.run_flow(tmp_path, timeout_min=0.01)
