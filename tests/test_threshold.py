import pytest

from ngspice_toy import run_toy

BISECT = """
let th_center = vector(4) * 0
let th_span = 0.05
let th_steps = 12
let th_warmup = 4
source benches/lib/threshold.ngs
echo "th0 = $&th_result0"
echo "th1 = $&th_result1"
echo "th2 = $&th_result2"
echo "th3 = $&th_result3"
"""
SET = {"th0": 7.3e-3, "th1": -12.1e-3, "th2": 21.7e-3, "th3": -3.3e-3}


def test_known_thresholds_in_their_own_slots(tmp_path):
    code, figures, _ = run_toy(tmp_path, BISECT)
    assert code == 0
    for name, value in SET.items():
        assert figures[name] == pytest.approx(value, abs=50e-6), name


def test_swapped_thresholds_follow_their_slots(tmp_path):
    code, figures, _ = run_toy(tmp_path, BISECT, ("t0=7.3m t1=-12.1m", "t0=-12.1m t1=7.3m"))
    assert code == 0
    assert figures["th0"] == pytest.approx(-12.1e-3, abs=50e-6)
    assert figures["th1"] == pytest.approx(7.3e-3, abs=50e-6)


def test_inverted_decision_runs_out_of_its_span_and_fails(tmp_path):
    # a comparator wired the wrong way round drives the search to an end of its range
    code, figures, out = run_toy(tmp_path, BISECT, ("qlow=0 qhigh=1.8", "qlow=1.8 qhigh=0"))
    assert code == 3
    assert "outside its span" in out
    assert not figures


def test_threshold_beyond_the_span_fails(tmp_path):
    code, _, out = run_toy(tmp_path, BISECT, ("t2=21.7m", "t2=61.7m"))
    assert code == 3
    assert "slot 2 outside its span" in out


def test_missing_decision_output_fails(tmp_path):
    code, figures, out = run_toy(tmp_path, BISECT, ("vdecb decb 0 pulse", "vdecb decx 0 pulse"))
    assert code == 3
    assert "no decision read" in out
    assert not figures


def test_undecided_comparator_fails(tmp_path):
    code, figures, out = run_toy(tmp_path, BISECT, ("decided=1.8", "decided=0"))
    assert code == 3
    assert "undecided" in out
    assert not figures


def test_latch_between_levels_fails(tmp_path):
    code, _, out = run_toy(tmp_path, BISECT, ("qhigh=1.8", "qhigh=0.9"))
    assert code == 3
    assert "between levels" in out


def test_bisection_after_an_earlier_analysis(tmp_path):
    # vectors made while a transient plot is current vanish with that plot
    code, figures, out = run_toy(tmp_path, "tran 1n 10n\nsetplot const\n" + BISECT)
    assert code == 0
    assert "Error" not in out
    for name, value in SET.items():
        assert figures[name] == pytest.approx(value, abs=50e-6), name


def test_center_left_in_a_transient_plot_is_an_error(tmp_path):
    # ngspice goes on after a control error, so the error line is what voids the run
    code, figures, out = run_toy(tmp_path, "tran 1n 10n\n" + BISECT)
    assert "Error" in out


def test_two_bisections_in_a_row(tmp_path):
    code, figures, _ = run_toy(tmp_path, BISECT + BISECT.replace("th0 =", "again0 ="))
    assert code == 0
    assert figures["again0"] == pytest.approx(SET["th0"], abs=50e-6)


EDGES = """
let slot_level = 0.02
let slot_period = 0
source benches/lib/slot_level.ngs
let slot_level = -0.01
let slot_period = 1
source benches/lib/slot_level.ngs
tran 0.05n 150n
meas tran before find v(diff) at=99.4n
meas tran middle find v(diff) at=100n
meas tran after find v(diff) at=100.6n
meas tran common_after find v(common) at=100.6n
echo "before = $&before"
echo "middle = $&middle"
echo "after = $&after"
echo "common_after = $&common_after"
"""


def test_lines_step_with_a_one_nanosecond_edge_on_the_falling_clock_edge(tmp_path):
    code, figures, _ = run_toy(tmp_path, EDGES)
    assert code == 0
    assert figures["before"] == pytest.approx(0.02, abs=1e-6)
    assert figures["middle"] == pytest.approx(0.005, abs=1e-4)
    assert figures["after"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["common_after"] == pytest.approx(0, abs=1e-6)


def test_shift_moves_both_lines_and_not_their_difference(tmp_path):
    code, figures, _ = run_toy(tmp_path, "alterparam shift = -0.2\nreset\n" + EDGES)
    assert code == 0
    assert figures["common_after"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["after"] == pytest.approx(-0.01, abs=1e-6)
