import numpy as np
import pytest

from pastrit import dip, pattern
from pastrit.spice import SimulationError

FLOOR = 1.55


def samples(count):
    return [(index + dip.LATENCY) * dip.PERIOD + dip.SAMPLE for index in range(count)]


def test_committed_pattern_and_lines_match_their_generator():
    trits = pattern.generate(dip.COUNT, dip.SEED)
    assert pattern.read(dip.PATTERN) == trits
    text = dip.LINES.read_text()
    assert text.split("\n", 1)[1] == dip.dip_lines(trits)


def test_lines_ride_on_the_supply_with_edges_on_falling_clock_edges():
    text = dip.dip_lines([1, -1])
    assert text.startswith("vlinep linep_source vdd pwl(0 0\n")
    assert "299.500n 0 300.500n 0.015" in text
    assert "399.500n 0.015 400.500n -0.015" in text
    assert "299.500n 0 300.500n -0.015" in text.split("vlinen")[1]
    assert "-0 " not in text


def test_classes_by_supply_and_time():
    sent = [1, 0, -1, 1, 0, -1, 1]
    received = [None] * dip.LATENCY + [1, 0, 1, -1, 1, None, 0]
    supply = [1.8, 1.7, 1.5, 1.6, 1.8, 1.8, 1.8]
    moving = [False, True, True, True, False, False, False]
    times = samples(len(sent))
    counts = dip.classify(sent, received, supply, moving, times, times[1], times[5], FLOOR)
    assert counts["before_symbols"] == 1 and counts["before_errors"] == 0
    assert counts["slope_trits"] == 1 and counts["slope_wrong"] == 0
    assert counts["below_valid"] == 1 and counts["below_wrong"] == 1
    assert counts["between_wrong"] == 2
    assert counts["after_symbols"] == 2 and counts["after_errors"] == 2


def test_a_flagged_trit_below_the_floor_is_not_wrong():
    sent = [1, -1]
    received = [None] * dip.LATENCY + [None, -1]
    times = samples(2)
    counts = dip.classify(sent, received, [1.4, 1.4], [True, True], times, 0.0, 1.0, FLOOR)
    assert counts["below_valid"] == 1 and counts["below_wrong"] == 0


def test_missing_answers_after_ready_count_as_errors():
    sent = [1, 0, -1]
    times = samples(3)
    counts = dip.classify(sent, [None] * dip.LATENCY, [1.8] * 3, [False] * 3, times, 0.0, 0.0, FLOOR)
    assert counts["after_symbols"] == 3 and counts["after_errors"] == 3


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        dip.classify([1, 0], [None] * 5, [1.8], [False, False], samples(2), 0.0, 1.0, FLOOR)


def test_edges_follow_half_the_moving_supply():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    supply = np.array([1.8, 1.8, 1.3, 1.3, 1.8])
    ready = np.array([1.8, 1.8, 0.7, 0.0, 1.0])
    events = dip.edges(time, ready, supply)
    assert events[0] == (0.0, 1)
    assert [bit for _, bit in events[1:]] == [0, 1]
    falling, rising = events[1][0], events[2][0]
    # against a fixed 0.9 V the fall would come before 2
    assert 2.0 < falling < 2.1
    assert 3.85 < rising < 3.95


def test_intervals_in_both_orders():
    events = [(0.0, 1), (2.0, 0), (5.0, 1)]
    assert dip.intervals(events, 9.0, 0) == [(2.0, 5.0)]
    assert dip.intervals(events, 9.0, 1) == [(0.0, 2.0), (5.0, 9.0)]
    assert dip.intervals([(0.0, 0), (3.0, 1)], 9.0, 0) == [(0.0, 3.0)]


def test_garbled_supply_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1.8\n1e-9 nan\n")
    with pytest.raises(SimulationError):
        dip.read_supply(path)
    path.write_text("0 1.8\n1e-9\n")
    with pytest.raises(SimulationError):
        dip.read_supply(path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises((SimulationError, OSError)):
        dip.post(tmp_path, "tt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError):
        dip.post(tmp_path, "sf_mid")
