# ----------------------------------------------------------------------------
# test_figures_post.py    entry of the deck post scripts
# ----------------------------------------------------------------------------
import pytest

from txmeas.errors import MeasureError
from txmeas.figures import post_main


def test_figures_of_the_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def measure(path):
        seen.append(path)
        return {"swing_min_v": 0.61, "errors": 0}

    assert post_main("bench_post", measure, "wave.txt") == 0
    assert seen == [tmp_path / "wave.txt"]
    assert capsys.readouterr().out == "swing_min_v = 0.61\nerrors = 0\n"


def test_measure_error_exits_2(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def measure(path):
        raise MeasureError("no settled swing")

    assert post_main("bench_post", measure, "wave.txt") == 2
    assert capsys.readouterr().err == "bench_post: no settled swing\n"


def test_bad_figure_exits_2(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_main("bench_post", lambda path: {"swing": float("nan")}, "wave.txt") == 2
    assert "bench_post:" in capsys.readouterr().err


def test_missing_wave_is_no_pass(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def measure(path):
        return {"x": float(path.read_text())}

    with pytest.raises(FileNotFoundError):
        post_main("bench_post", measure, "absent.txt")
