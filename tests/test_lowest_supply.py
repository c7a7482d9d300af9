import numpy as np
import pytest

from pastrit.spice import SimulationError
from review import lowest_supply as ls

STEP = 0.1e-9


def flag(time, rises, falls, high):
    """Logic waveform that rises at each of rises and falls at each of falls, 0.2 ns edges."""
    values = np.zeros_like(time)
    for start in sorted(rises + falls):
        level = high if start in rises else 0.0
        values = np.where(time >= start + 0.2e-9, level, np.where(time >= start, np.nan, values))
    # fill the edges linearly
    bad = np.isnan(values)
    values[bad] = np.interp(time[bad], time[~bad], values[~bad])
    return values


def symbol_waves(supply, even, odd, decide_a=12e-9, decide_b=20e-9, reads=None, vcm_offset=0.0):
    periods = ls.SYMBOL_PERIODS
    time = np.arange(0, periods * ls.PERIOD + STEP / 2, STEP)
    edges = [k * ls.PERIOD + ls.CLOCK_RISE for k in range(periods)]
    falls = [k * ls.PERIOD for k in range(1, periods)]
    clock = flag(time, edges, falls, supply)
    deca = flag(time, [edge + decide_a for edge in edges], falls, supply)
    decb = flag(time, [edge + decide_b for edge in edges], falls, supply)
    levels = np.array([odd if int(t // ls.PERIOD) % 2 else even for t in time])
    qa = np.zeros_like(time)
    qb = np.zeros_like(time)
    for k in range(periods):
        inside = (time >= k * ls.PERIOD + ls.CLOCK_RISE) & (time < (k + 1) * ls.PERIOD + ls.CLOCK_RISE)
        read = reads[k] if reads else ls.expected_reads(odd if k % 2 else even)
        qa[inside], qb[inside] = read[0] * supply, read[1] * supply
    waves = {
        "clk": clock, "deca": deca, "decb": decb, "qa": qa, "qb": qb,
        "vdd": np.full_like(time, supply), "vcm": np.full_like(time, supply / 2 + vcm_offset),
        "linep_source": supply + levels / 2, "linen_source": -levels / 2,
        "ready": np.full_like(time, supply),
    }
    return time, waves


def write_waves(path, time, waves):
    columns = []
    for name in ls.SAVED:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_window_passes_trimmed_thresholds_and_catches_each_edge():
    assert ls.window_failures((15e-3, 14e-3, -15e-3, -16e-3)) == []
    assert ls.window_failures((5.1e-3, 24.9e-3, -5.1e-3, -24.9e-3)) == []
    assert ls.window_failures((4.9e-3, 15e-3, -15e-3, -15e-3)) == ["A through B at 4.90 mV"]
    assert ls.window_failures((15e-3, 25.1e-3, -15e-3, -15e-3)) == ["A through A at 25.10 mV"]
    assert ls.window_failures((15e-3, 15e-3, -4.9e-3, -15e-3)) == ["B through B at -4.90 mV"]
    assert ls.window_failures((15e-3, 15e-3, -15e-3, -25.1e-3)) == ["B through A at -25.10 mV"]


def test_window_catches_swapped_signs():
    assert len(ls.window_failures((-15e-3, -15e-3, 15e-3, 15e-3))) == 4


def test_window_needs_four_thresholds():
    with pytest.raises(ValueError):
        ls.window_failures((15e-3, -15e-3))


def test_decision_time_known_answer():
    supply = 1.6
    time, waves = symbol_waves(supply, 0.0, 0.0, decide_a=12e-9, decide_b=24e-9)
    times_a = ls.decision_times(time, waves["clk"], waves["deca"], supply, (2, 3))
    times_b = ls.decision_times(time, waves["clk"], waves["decb"], supply, (2, 3))
    assert times_a == pytest.approx([12e-9, 12e-9], abs=0.05e-9)
    assert times_b == pytest.approx([24e-9, 24e-9], abs=0.05e-9)


def test_decision_never_made_reads_none():
    supply = 1.6
    time, waves = symbol_waves(supply, 0.0, 0.0)
    assert ls.decision_times(time, waves["clk"], np.zeros_like(time), supply, (2,)) == [None]


def test_stale_decision_or_missing_clock_fails():
    supply = 1.6
    time, waves = symbol_waves(supply, 0.0, 0.0)
    with pytest.raises(SimulationError):
        ls.decision_times(time, waves["clk"], np.full_like(time, supply), supply, (2,))
    with pytest.raises(SimulationError):
        ls.decision_times(time, np.zeros_like(time), waves["deca"], supply, (2,))


def test_falling_edge_is_not_a_decision():
    supply = 1.6
    time, waves = symbol_waves(supply, 0.0, 0.0)
    edges = [k * ls.PERIOD + ls.CLOCK_RISE for k in range(ls.SYMBOL_PERIODS)]
    # falls once, 10 ns after the first clock edge, and stays low
    falling = supply - flag(time, [edges[0] + 10e-9], [], supply)
    assert ls.decision_times(time, waves["clk"], falling, supply, (2, 3)) == [None, None]
    # the right flag upside down is high at every clock edge
    with pytest.raises(SimulationError):
        ls.decision_times(time, waves["clk"], supply - waves["deca"], supply, (2,))


def test_symbol_run_known_answer(tmp_path):
    supply = 1.55
    time, waves = symbol_waves(supply, 30e-3, -30e-3, decide_a=14e-9, decide_b=31e-9)
    path = tmp_path / "symbols.txt"
    write_waves(path, time, waves)
    slowest_a, slowest_b, misreads, ready = ls.read_symbol_run(path, supply, 30e-3, -30e-3)
    assert slowest_a == pytest.approx(14e-9, abs=0.05e-9)
    assert slowest_b == pytest.approx(31e-9, abs=0.05e-9)
    assert misreads == 0
    assert ready == pytest.approx(supply)


def test_symbol_run_counts_misreads(tmp_path):
    supply = 1.55
    reads = [(0, 1)] * ls.SYMBOL_PERIODS
    time, waves = symbol_waves(supply, 30e-3, -30e-3, reads=reads)
    path = tmp_path / "symbols.txt"
    write_waves(path, time, waves)
    assert ls.read_symbol_run(path, supply, 30e-3, -30e-3)[2] == 3


def test_symbol_run_fails_on_a_supply_or_level_that_does_not_follow(tmp_path):
    supply = 1.55
    path = tmp_path / "symbols.txt"
    time, waves = symbol_waves(supply, 0.0, 0.0)
    write_waves(path, time, waves)
    with pytest.raises(SimulationError):
        ls.read_symbol_run(path, 1.8, 0.0, 0.0)
    time, waves = symbol_waves(supply, 0.0, 0.0, vcm_offset=0.125)
    write_waves(path, time, waves)
    with pytest.raises(SimulationError):
        ls.read_symbol_run(path, supply, 0.0, 0.0)
    time, waves = symbol_waves(supply, 30e-3, -30e-3)
    write_waves(path, time, waves)
    with pytest.raises(SimulationError):
        ls.read_symbol_run(path, supply, -30e-3, 30e-3)


def test_symbol_run_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "symbols.txt"
    path.write_text("0 1 0 2\n")
    with pytest.raises(SimulationError):
        ls.read_symbol_run(path, 1.6, 0.0, 0.0)
    with pytest.raises(OSError):
        ls.read_symbol_run(tmp_path / "none.txt", 1.6, 0.0, 0.0)


def test_point_verdicts():
    good = ls.Point(1600, (15e-3, 15e-3, -15e-3, -15e-3), 12e-9, 14e-9)
    assert good.decodes
    assert not ls.Point(1600, (15e-3, 15e-3, -15e-3, -15e-3), 46e-9, 14e-9).decodes
    assert not ls.Point(1600, (15e-3, 15e-3, -15e-3, -15e-3), 12e-9, None).decodes
    assert not ls.Point(1600, (15e-3, 15e-3, -15e-3, -15e-3), 12e-9, 14e-9, misreads=1).decodes
    assert not ls.Point(1600, None, 12e-9, 14e-9, stop="undecided").decodes
    assert not ls.Point(1600, None, 12e-9, 14e-9).decodes


def test_stop_reasons():
    assert ls.stop_reason(SimulationError("point: ngspice exited with 3"),
                          "slot read: comparator undecided in period 9") == "undecided"
    assert ls.stop_reason(SimulationError("point: ngspice exited with 3"),
                          "threshold: slot 2 outside its span") == "threshold beyond the search span"
    assert ls.stop_reason(SimulationError("point: ngspice exited with 1"),
                          "slot read: comparator undecided in period 9") is None
    assert ls.stop_reason(SimulationError("point: ngspice exited with 3"), "slot read: no decision read") is None


class Fake:
    def __init__(self, decodes):
        self.decodes = decodes


def test_level_found_to_resolution():
    visited = []

    def measure(supply):
        visited.append(supply)
        return Fake(supply >= 1547)

    level, below, results = ls.find_level(measure)
    assert (level, below) == (1550, 1545)
    assert len(visited) == len(set(visited))
    assert {1800, 1620, 1560, 1540, 1520, 1550, 1545} <= set(results)


def test_level_above_the_start():
    level, below, _ = ls.find_level(lambda supply: Fake(supply >= 1655))
    assert (level, below) == (1655, 1650)


def test_level_stops_at_a_failure_above_a_lone_pass():
    level, below, _ = ls.find_level(lambda supply: Fake(supply >= 1590 or supply == 1560))
    assert (level, below) == (1590, 1585)


def test_lowest_decoding_in_either_order():
    results = {1600: Fake(True), 1580: Fake(False), 1800: Fake(True)}
    assert ls.lowest_decoding(results) == (1600, 1580)
    assert ls.lowest_decoding(dict(reversed(list(results.items())))) == (1600, 1580)


def test_no_decoding_at_the_trim_supply_fails():
    with pytest.raises(SimulationError):
        ls.find_level(lambda supply: Fake(False))


def test_supply_override_and_control():
    assert ls.supply_conditions(1545) == ".param vdd=1.5450\n"
    body = ls.point_body(159, 95)
    assert "alterparam codea = 159" in body and "alterparam codeb = 95" in body
    assert body.index("wrdata symbols_alternate.txt") < body.index("source benches/lib/threshold.ngs")
    assert "alter vlevelp_odd dc = -0.015" in body
    # the staircase reads its settings from the const plot, not from the last transient
    assert body.index("setplot const") < body.index("let th_center")


def test_wide_steps_with_one_failure():
    visited = []

    def measure(supply):
        visited.append(supply)
        return Fake(supply >= 1447)

    level, below, _ = ls.find_level(measure, step=40, failures=1)
    assert (level, below) == (1450, 1445)
    assert sorted(visited) == [1420, 1440, 1445, 1450, 1460, 1500, 1540, 1580, 1620, 1800]


def test_supply_lists():
    assert ls.millivolt_list("1590,1585") == [1590, 1585]
    for text in ("1590,abc", "1.59", "2000"):
        with pytest.raises((ValueError, ls.argparse.ArgumentTypeError)):
            ls.millivolt_list(text)
