# ----------------------------------------------------------------------------
# test_lane_results_table.py    results table of a sign-off run folder
# ----------------------------------------------------------------------------

import contextlib
import csv
import importlib.util
import io
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_table():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "tools" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = load_table()
CORNERS = table.CORNERS

# the swing code differs at every corner, so a column out of order shows
SWINGS = dict(zip(CORNERS, (8, 14, 15, 4, 6)))


def lane_figures(corner):
    found = {"errors": 0, "bits": 277, "eye_height_mv": 118.5, "eye_width_ui": 0.81,
             "model_error_pct": 2.5, "pre_code": 0, "post_code": 10, "dcc_code": 55,
             "swing_code": SWINGS[corner], "first_word_ns": 35.9, "settled_ns": 0.0,
             "energy_pj_per_bit": 6.9}
    found.update({key: 1.0 for _, key in table.DOMAINS if key != "energy_pj_per_bit"})
    return found


def write_log(run_dir, bench, corner, found, name="command.log"):
    folder = run_dir / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = "# a comment line that is not a figure\n"
    text += "".join(f"{key} = {value}\n" for key, value in found.items())
    (folder / name).write_text(text)


@pytest.fixture
def run_dir(tmp_path):
    """A sign-off run folder holding every row and figure that the table reads."""
    rows = []
    for _, _, key, _ in table.ROWS:
        if ":" not in key:
            rows += [(key, corner, 1.5) for corner in CORNERS]
    for _, _, key, _ in table.SINGLE:
        if ":" not in key and key != "logic":
            rows.append((key, "typical", 2.5))
    rows = [entry for entry in rows if entry[0] != "lane_short_eye_height"]
    rows += [("logic_failures", "typical", 0), ("logic_cases", "typical", 7),
             ("lane_short_eye_height", "typical", 142.3)]
    (tmp_path / "spec").mkdir()
    with open(tmp_path / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value"])
        writer.writerows(rows)

    for corner in CORNERS:
        write_log(tmp_path, "lane", corner, lane_figures(corner))
        write_log(tmp_path, "model", corner, {"eye_height_mv": 120.0, "eye_width_ui": 0.8,
                                              "ber_rj_ps": 0.4, "ber_noise_mv": 0.2,
                                              "ber_log10": -200})
        write_log(tmp_path, "driver_wake", corner, {"wake_ns": 30.0}, "post.log")
    for corner in ("slow", "slow_cold"):
        write_log(tmp_path, "bring_up", corner, {"en_clk_to_ck312_ns": 28.0,
                                                 "en_drv_to_settled_ns": 32.0})
    write_log(tmp_path, "lane_pre2", "typical", {"swing_code": 12})
    write_log(tmp_path, "lane_short", "typical", {"pre_code": 1, "post_code": 3, "dcc_code": 54,
                                                  "swing_code": 2, "energy_pj_per_bit": 4.25})
    return tmp_path


def printed(run_dir, *extra):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert table.main(["results_table.py", *extra, str(run_dir)]) == 0
    return output.getvalue()


def row(text, title):
    line = next(x for x in text.splitlines() if x.startswith(f"| {title} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_swing_code_of_every_corner_in_corner_order(run_dir):
    cells = row(printed(run_dir), "Swing code from the model (lane)")
    assert cells[2:] == [str(SWINGS[corner]) for corner in CORNERS]


def test_short_channel_lane_rows_at_typical(run_dir):
    text = printed(run_dir)
    assert row(text, "Far-end eye height through the short channel (lane_short)")[2:] == \
        ["142.3 mV", "", "", "", ""]
    assert row(text, "Swing code through the short channel (lane_short)")[2] == "2"
    assert row(text, "Pre code, post code and DCC setting through the short channel "
                     "(lane_short)")[2] == "1, 3, 54"
    assert row(text, "Slice energy through the short channel (lane_short)")[2] == "4.25 pJ/bit"
    assert row(text, "Swing code of that run (lane_pre2)")[2] == "12"
    assert row(text, "Short channel loss at 1.25 GHz (channel, model)")[2] == "2.50 dB"


def test_rst_table_holds_the_same_rows(run_dir):
    text = printed(run_dir, "--rst")
    assert "   * - Swing code through the short channel (lane_short)\n     -\n     - 2\n" in text


def test_lane_without_a_swing_code_fails(run_dir):
    found = lane_figures("fast")
    del found["swing_code"]
    write_log(run_dir, "lane", "fast", found)
    with pytest.raises(SystemExit, match="swing_code at fast"):
        printed(run_dir)


def test_missing_short_lane_run_fails(run_dir):
    (run_dir / "spec" / "lane_short" / "typical" / "command.log").unlink()
    with pytest.raises(SystemExit, match="lane_short"):
        printed(run_dir)


def test_short_lane_without_its_swing_or_row_fails(run_dir):
    write_log(run_dir, "lane_short", "typical", {"pre_code": 1, "post_code": 3, "dcc_code": 54,
                                                 "energy_pj_per_bit": 4.25})
    with pytest.raises(SystemExit, match="lane_short:swing_code"):
        printed(run_dir)


def test_garbled_swing_code_fails(run_dir):
    log = run_dir / "spec" / "lane" / "slow" / "command.log"
    log.write_text(log.read_text().replace(f"swing_code = {SWINGS['slow']}", "swing_code = 1x"))
    with pytest.raises(SystemExit, match="swing_code is not a number"):
        printed(run_dir)
