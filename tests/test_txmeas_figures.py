# ----------------------------------------------------------------------------
# test_txmeas_figures.py    figure printing
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.figures import emit


def test_emit_prints_name_and_value(capsys):
    emit("eye_height_mv", 123.456789)
    emit("errors", 0)
    emit("ber_log10", np.float64(-12.5))
    emit("eye_width_ui", 0.87654321, fmt="%.3f")
    assert capsys.readouterr().out.splitlines() == [
        "eye_height_mv = 123.457",
        "errors = 0",
        "ber_log10 = -12.5",
        "eye_width_ui = 0.877",
    ]


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, None, "1.0", True])
def test_emit_refuses_bad_value(capsys, value):
    with pytest.raises(MeasureError):
        emit("eye_height_mv", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "Eye_height", "eye-height", "eye height", "eye.h", "x=1", None])
def test_emit_refuses_bad_name(capsys, name):
    with pytest.raises(MeasureError):
        emit(name, 1.0)
    assert capsys.readouterr().out == ""


def test_emit_refuses_format_without_number(capsys):
    for fmt in ("%s V", "%d%%", "value"):
        with pytest.raises(MeasureError):
            emit("loss_db", 9.2, fmt=fmt)
    assert capsys.readouterr().out == ""
