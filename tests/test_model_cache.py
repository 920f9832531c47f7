# ----------------------------------------------------------------------------
# test_model_cache.py    model steps shared between benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cache  # noqa: E402


def tree(base):
    (base / "circuits").mkdir(parents=True)
    (base / "circuits" / "driver.sp").write_text("XMBM a b c d sg13_lv_nmos w=7.75u\n")
    (base / "model").mkdir()
    (base / "model" / "steps.py").write_text("x = 1\n")
    return base


class Steps:
    """Counts its runs and leaves a file and a path into its folder."""

    def __init__(self, value=3.5):
        self.calls = 0
        self.value = value

    def __call__(self, folder):
        self.calls += 1
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "params.txt").write_text(f"{self.value}\n")
        return {"figures": {"eye_height_mv": self.value}, "params_path": folder / "params.txt",
                "names": [str(folder / "params.txt"), "other"]}


# ---- key ----

def test_key_follows_settings_and_every_source_file(tmp_path):
    root = tree(tmp_path / "a")
    first = cache.key(root, {"vdd": 1.2, "real_load": False})
    assert first == cache.key(root, {"real_load": False, "vdd": 1.2})
    assert first != cache.key(root, {"vdd": 1.2, "real_load": True})
    assert first != cache.key(root, {"vdd": 1.08, "real_load": False})
    (root / "circuits" / "driver.sp").write_text("XMBM a b c d sg13_lv_nmos w=1.94u\n")
    assert first != cache.key(root, {"vdd": 1.2, "real_load": False})


def test_key_follows_the_named_netlists_but_not_their_comments(tmp_path):
    root = tree(tmp_path / "a")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n.lib models mos_ss\n")
    slow = cache.key(root, {}, (netlist,))
    netlist.write_text("* The cells of bench lane_pre2\n.lib models mos_ss\n")
    assert slow == cache.key(root, {}, (netlist,))
    netlist.write_text("* The cells of bench lane\n.lib models mos_ff\n")
    assert slow != cache.key(root, {}, (netlist,))


def test_key_of_a_copy_equals_the_original(tmp_path):
    import shutil
    root = tree(tmp_path / "a")
    shutil.copytree(root, tmp_path / "b")
    assert cache.key(root, {"vdd": 1.2}) == cache.key(tmp_path / "b", {"vdd": 1.2})


def test_missing_named_file_fails(tmp_path):
    root = tree(tmp_path / "a")
    with pytest.raises(FileNotFoundError):
        cache.key(root, {}, (tmp_path / "absent.spice",))


# ---- runs ----

def test_second_run_copies_the_first_and_moves_its_paths(tmp_path):
    steps = Steps()
    first, hit = cache.run(tmp_path / "cache", "k1", tmp_path / "lane" / "model", steps)
    assert (hit, steps.calls) == (False, 1)
    second, hit = cache.run(tmp_path / "cache", "k1", tmp_path / "duty" / "model", steps)
    assert (hit, steps.calls) == (True, 1)
    assert second["figures"] == first["figures"]
    assert second["params_path"] == tmp_path / "duty" / "model" / "params.txt"
    assert second["params_path"].read_text() == "3.5\n"
    assert second["names"] == [str(tmp_path / "duty" / "model" / "params.txt"), "other"]


def test_other_key_runs_again(tmp_path):
    steps = Steps()
    cache.run(tmp_path / "cache", "k1", tmp_path / "one", steps)
    cache.run(tmp_path / "cache", "k2", tmp_path / "two", steps)
    assert steps.calls == 2


def test_a_finished_superset_serves_and_a_subset_does_not(tmp_path):
    full, part = Steps(4.0), Steps(2.0)
    cache.run(tmp_path / "cache", "full", tmp_path / "model_bench", full)
    result, hit = cache.run(tmp_path / "cache", "part", tmp_path / "lane", part, also=("full",))
    assert hit and result["figures"]["eye_height_mv"] == 4.0 and part.calls == 0
    cache.run(tmp_path / "cache", "part2", tmp_path / "lane2", part)
    result, hit = cache.run(tmp_path / "cache", "full2", tmp_path / "bench2", full, also=())
    assert not hit and full.calls == 2


def test_unfinished_entry_runs_again(tmp_path):
    steps = Steps()
    cache.run(tmp_path / "cache", "k1", tmp_path / "one", steps)
    (tmp_path / "cache" / "k1" / cache.DONE).unlink()
    _, hit = cache.run(tmp_path / "cache", "k1", tmp_path / "two", steps)
    assert not hit and steps.calls == 2


def test_failed_steps_store_nothing(tmp_path):
    def broken(folder):
        raise RuntimeError("calibration ended with dcc_fail")

    with pytest.raises(RuntimeError):
        cache.run(tmp_path / "cache", "k1", tmp_path / "one", broken)
    assert not (tmp_path / "cache" / "k1").exists()
    with pytest.raises(cache.CacheError):
        cache.run(tmp_path / "cache", "k1", tmp_path / "one", lambda folder: None)
