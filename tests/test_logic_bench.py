# ----------------------------------------------------------------------------
# test_logic_bench.py    judging of one logic bench case
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

PASSING = """\
case bringup
  ok      ready and en_drv high
checks = 12
failed_checks = 0
assertions = 0
end of case
"""


def test_passing_case():
    assert logic_bench.judge(PASSING) is None


@pytest.mark.parametrize("text", [
    PASSING.replace("failed_checks = 0", "failed_checks = 1"),
    PASSING.replace("assertions = 0", "assertions = 2"),
    PASSING.replace("end of case\n", ""),
    PASSING.replace("checks = 12\n", ""),
    PASSING.replace("assertions = 0\n", ""),
    PASSING.replace("checks = 12", "checks = 0"),
    PASSING.replace("failed_checks = 0", "failed_checks = 0\nfailed_checks = 0"),
    PASSING.replace("assertions = 0", "assertions = x"),
    "",
])
def test_failing_or_garbled_case(text):
    assert logic_bench.judge(text) is not None


def test_every_parameter_set_exists():
    for _, _, parameter_set, _ in logic_bench.CASES:
        assert (logic_bench.CASES_DIR / f"model_params_{parameter_set}.txt").is_file()


def test_labels_unique():
    labels = [case[0] for case in logic_bench.CASES]
    assert len(labels) == len(set(labels)) >= 6
