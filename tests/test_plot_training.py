# ----------------------------------------------------------------------------
# test_plot_training.py    decision trace parsing for the training plot
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_training as plot  # noqa: E402

TRACE_TEXT = """\
decision 2260.4 ns setting 32 swap 0 det_out 0
decision 4346.8 ns setting 48 swap 0 det_out 0
decision 6433.2 ns setting 56 swap 0 det_out 1
decision 8519.6 ns setting 52 swap 0 det_out 0
decision 10606.0 ns setting 54 swap 0 det_out 0
decision 12692.4 ns setting 55 swap 0 det_out 0
decision 14778.8 ns setting 32 swap 1 det_out 1
decision 16865.2 ns setting 48 swap 1 det_out 1
decision 18951.6 ns setting 56 swap 1 det_out 0
decision 21038.0 ns setting 52 swap 1 det_out 1
decision 23124.4 ns setting 54 swap 1 det_out 1
decision 25210.8 ns setting 55 swap 1 det_out 1
setting = 55
trip_a = 55
trip_b = 55
dcc_fail = 0
timeout = 0
ready = 1
cycles = 3951
assertions = 0
end of run
"""

EXPECTED = [
    (2260.4, 32, 0, 0), (4346.8, 48, 0, 0), (6433.2, 56, 0, 1),
    (8519.6, 52, 0, 0), (10606.0, 54, 0, 0), (12692.4, 55, 0, 0),
    (14778.8, 32, 1, 1), (16865.2, 48, 1, 1), (18951.6, 56, 1, 0),
    (21038.0, 52, 1, 1), (23124.4, 54, 1, 1), (25210.8, 55, 1, 1),
]


# ---- parsing ----------------------------------------------------------------

def test_known_trace_parsed():
    decisions = plot.parse_trace(TRACE_TEXT)
    assert [tuple(decision) for decision in decisions] == EXPECTED


def test_trips_and_final_setting():
    decisions = plot.parse_trace(TRACE_TEXT)
    assert plot.trip(decisions[:6]) == 55 and plot.trip(decisions[6:]) == 55
    assert plot.final_setting(46, 49) == 48
    assert plot.final_setting(0, 63) == 32


def test_trace_lines_invisible_to_model_parser():
    assert plot.sim.parse_train(TRACE_TEXT)["setting"] == 55


@pytest.mark.parametrize("text", [
    "",
    TRACE_TEXT.split("setting = 55")[1],
    TRACE_TEXT.replace("decision 25210.8 ns setting 55 swap 1 det_out 1\n", ""),
])
def test_missing_trace_fails(text):
    with pytest.raises(plot.TraceError):
        plot.parse_trace(text)


@pytest.mark.parametrize("text", [
    TRACE_TEXT.replace("setting 48 swap 0", "setting 4x8 swap 0"),
    TRACE_TEXT.replace("swap 1 det_out 0", "swap 1 det_out 2"),
    TRACE_TEXT.replace("setting 52 swap 1", "setting 64 swap 1"),
    TRACE_TEXT.replace("16865.2 ns", "16865.2"),
    TRACE_TEXT.replace("8519.6", "85196.0"),
    TRACE_TEXT.replace("10606.0 ns setting 54 swap 0", "10606.0 ns setting 54 swap 1"),
    TRACE_TEXT.replace("setting 52 swap 0", "setting 50 swap 0"),
    TRACE_TEXT + "decision 27297.2 ns setting 55 swap 1 det_out 1\n",
])
def test_garbled_trace_fails(text):
    with pytest.raises(plot.TraceError):
        plot.parse_trace(text)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        plot.main(["plot_training.py", str(tmp_path / "model_params.txt"), str(tmp_path / "out.png")])


# ---- names of runs in the picture --------------------------------------------

RESULT = {"trip_a": 55, "trip_b": 55, "setting": 55, "cycles": 3951}
RUN_PARAMS = "build/signoff/tx/spec/model/typical/model/model_params.txt"


def project_copy(base):
    """A second copy of the project under base, with a model run's parameter file."""
    (base / "signoff").mkdir(parents=True)
    (base / "signoff" / "tx.toml").write_text("")
    params = base / RUN_PARAMS
    params.parent.mkdir(parents=True)
    params.write_text("")
    return params


def drawn_texts(monkeypatch, params, output):
    """Every text of the training figure, and the PNG's text chunks."""
    figures = []
    monkeypatch.setattr(plot.plt, "close", figures.append)
    plot.draw(plot.parse_trace(TRACE_TEXT), RESULT, params, output)
    texts = [text.get_text() for text in figures[0].findobj(plot.matplotlib.text.Text)]
    return texts, output.read_bytes()


def test_name_inside_this_project():
    case = plot.CASES / "model_params_typical.txt"
    assert plot.project_path(case) == "tests/cases/model_params_typical.txt"


def test_name_inside_another_copy(tmp_path):
    params = project_copy(tmp_path / "clone")
    assert plot.project_path(params) == RUN_PARAMS


def test_name_from_the_nearest_copy(tmp_path):
    project_copy(tmp_path / "outer")
    params = project_copy(tmp_path / "outer" / "build" / "inner")
    assert plot.project_path(params) == RUN_PARAMS


def test_name_through_a_linked_build_folder(tmp_path):
    params = project_copy(tmp_path / "elsewhere")
    (tmp_path / "clone" / "signoff").mkdir(parents=True)
    (tmp_path / "clone" / "signoff" / "tx.toml").write_text("")
    (tmp_path / "clone" / "build").symlink_to(tmp_path / "elsewhere" / "build")
    assert plot.project_path(tmp_path / "clone" / RUN_PARAMS) == RUN_PARAMS
    assert params.is_file()


def test_name_outside_every_copy_fails(tmp_path):
    lone = tmp_path / "typical" / "model_params.txt"
    lone.parent.mkdir()
    lone.write_text("")
    with pytest.raises(SystemExit, match="no copy of the project"):
        plot.project_path(lone)
    with pytest.raises(SystemExit, match="no copy of the project"):
        plot.main(["plot_training.py", str(lone), str(tmp_path / "out.png")])
    assert not (tmp_path / "out.png").exists()


def test_picture_names_its_run_relative(tmp_path, monkeypatch):
    params = project_copy(tmp_path / "clone")
    texts, png = drawn_texts(monkeypatch, params, tmp_path / "trace.png")
    assert f"generated by tools/plot_training.py from {RUN_PARAMS}" in texts
    assert b"Source\x00" + RUN_PARAMS.encode() in png
    assert not any(str(tmp_path) in text for text in texts)
    assert str(tmp_path).encode() not in png


def test_picture_of_a_case_names_the_case(tmp_path, monkeypatch):
    case = plot.CASES / "model_params_typical.txt"
    texts, png = drawn_texts(monkeypatch, case, tmp_path / "trace.png")
    assert "generated by tools/plot_training.py from tests/cases/model_params_typical.txt" in texts
    assert any("logic bench typed-in typical set" in text for text in texts)
    assert str(plot.ROOT).encode() not in png
