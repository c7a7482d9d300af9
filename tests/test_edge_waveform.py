import pytest

from ngspice_toy import ROOT, run_toy

TOY = ROOT / "tests" / "cases" / "edge_toy.sp"


def run_edge(folder, *edits):
    return run_toy(folder, "source review/edge_measure.ngs", *edits, toy=TOY)


def test_known_waveform(tmp_path):
    code, figures, _ = run_edge(tmp_path)
    assert code == 0
    expected = {
        "decision_a_ns": 10, "decision_b_ns": 5,
        "tail_a_before_mv": 400, "tail_a_move_1p5ns_mv": -3,
        "tail_a_move_decision_mv": -20, "tail_b_move_decision_mv": -10,
        "bus_difference_before_mv": 12, "bus_difference_1p5ns_mv": 12.3,
        "bus_difference_decision_a_mv": 14, "bus_difference_decision_b_mv": 13,
        "bus_common_kick_mv": -5,
        "drain_difference_a_mv": -2, "drain_difference_b_mv": 3.5,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.1), name


def test_later_decision_and_reversed_bus(tmp_path):
    code, figures, _ = run_edge(tmp_path, ("shift=0 swing=14m", "shift=20n swing=-14m"))
    assert code == 0
    assert figures["decision_a_ns"] == pytest.approx(30, abs=0.1)
    assert figures["bus_difference_decision_a_mv"] == pytest.approx(-14, abs=0.1)
    assert figures["bus_difference_decision_b_mv"] == pytest.approx(-1, abs=0.1)


def test_comparators_in_the_other_order(tmp_path):
    code, figures, _ = run_edge(tmp_path, ("shift=0 swing=14m", "shift=-6n swing=14m"))
    assert code == 0
    assert figures["decision_a_ns"] == pytest.approx(4, abs=0.1)
    assert figures["decision_b_ns"] == pytest.approx(5, abs=0.1)
    assert figures["bus_common_kick_mv"] == pytest.approx(-4, abs=0.1)


@pytest.mark.parametrize("edit", [("vbusn busn", "vbusn busx"), ("vdpb xcmpb.dp", "vdpb xcmpb.dx")])
def test_missing_node_fails(tmp_path, edit):
    code, figures, out = run_edge(tmp_path, edit)
    assert code == 3
    assert "not read" in out
    assert "bus_difference_decision_a_mv" not in figures


def test_undecided_comparator_fails(tmp_path):
    code, _, out = run_edge(tmp_path, ("vrnb rn_b ground pwl(0 1.8 {edge+4n} 1.8 {edge+6n} 0)", "vrnb rn_b ground 1.8"))
    assert code == 3
    assert "did not decide" in out


def test_too_few_edges_fails(tmp_path):
    code, _, out = run_edge(tmp_path, ("let edge_count = 3", "let edge_count = 30"))
    assert code == 3
    assert "fewer than" in out
