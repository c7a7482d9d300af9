import pytest

from ngspice_toy import run_toy

EQUAL = ("t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m", "t0=1m t1=1m t2=1m t3=1m")

RANGE = "source benches/lib/trim_range.ngs\n"

COMMON_MODE = """
let cm_target_a = 0.015
let cm_target_b = -0.015
source benches/lib/common_mode.ngs
echo "move = $&cm_move"
"""

SUPPLY_STEP = """
let ss_target_a = 0.015
let ss_target_b = -0.015
source benches/lib/supply_step.ngs
echo "move = $&ss_move"
"""


def clean_run(tmp_path, control, *edits):
    code, figures, out = run_toy(tmp_path, control, *edits)
    assert code == 0
    assert "Error" not in out
    return figures


def test_reach_is_the_weaker_comparator_in_each_direction(tmp_path):
    # comparator A sits 2.4 mV low, comparator B 9.2 mV high; ends are 76.8 mV away
    figures = clean_run(tmp_path, RANGE)
    assert figures["reach_positive_mv"] == pytest.approx(-2.4 + 76.2, abs=0.1)
    assert figures["reach_negative_mv"] == pytest.approx(-9.2 + 76.8, abs=0.1)


def test_reach_with_the_comparators_swapped(tmp_path):
    figures = clean_run(tmp_path, RANGE,
                        ("t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m", "t0=21.7m t1=-3.3m t2=7.3m t3=-12.1m"))
    assert figures["reach_positive_mv"] == pytest.approx(-2.4 + 76.2, abs=0.1)
    assert figures["reach_negative_mv"] == pytest.approx(-9.2 + 76.8, abs=0.1)


@pytest.mark.parametrize("gains", [("0.025", "0.01"), ("0.01", "0.025"), ("-0.025", "0.01")])
def test_common_mode_takes_the_larger_movement(tmp_path, gains):
    figures = clean_run(tmp_path, COMMON_MODE, EQUAL,
                        ("shift_a=0 shift_b=0", f"shift_a={gains[0]} shift_b={gains[1]}"))
    # 200 mV of shift times the larger gain
    assert figures["move"] == pytest.approx(5.0, abs=0.1)


def test_common_mode_without_movement(tmp_path):
    figures = clean_run(tmp_path, COMMON_MODE, EQUAL)
    assert figures["move"] < 0.1


@pytest.mark.parametrize("gains", [("0.02", "0.005"), ("0.005", "0.02")])
def test_supply_step_takes_the_latest_landing_and_larger_comparator(tmp_path, gains):
    figures = clean_run(tmp_path, SUPPLY_STEP, EQUAL,
                        ("step_a=0 step_b=0", f"step_a={gains[0]} step_b={gains[1]}"))
    # 100 mV step, gain for each 10 ns, landing at 20 ns; the search resolves 0.19 mV
    assert figures["move"] == pytest.approx(4.0, abs=0.2)
