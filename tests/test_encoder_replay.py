import subprocess

import numpy as np
import pytest

from pastrit import encoder
from pastrit.spice import ROOT, SimulationError

VDD = 1.8
PERIOD = 100e-9
STEP = 0.25e-9


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)


def trace(points, stop):
    """Piecewise-linear waveform through (time, volts) points, sampled every STEP."""
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, np.interp(time, *zip(*points))


def logic(levels, change, stop, edge=1e-9):
    """Input that takes levels[k] in volts from change + k periods on, with edges of 1 ns."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        at = change + index * PERIOD
        points += [(at - edge / 2, levels[index - 1]), (at + edge / 2, level)]
    return trace(points + [(stop, levels[-1])], stop)[1]


def clock(stop, periods=None):
    """CLK rising 50 ns and falling 100 ns into every period, for a count of periods if given."""
    points = [(0.0, 0.0)]
    for index in range(periods if periods is not None else int(stop / PERIOD)):
        start = index * PERIOD
        points += [(start + 49.5e-9, 0.0), (start + 50.5e-9, VDD),
                   (start + 99.5e-9, VDD), (start + 100.5e-9, 0.0)]
    return trace(points + [(stop, 0.0)], stop)[1]


# one row a period: QA, QA_N, QB, QB_N, DEC_A, DEC_B, READY in volts; each row
# after the first is set 30 ns after a falling edge, between the edges, so that
# a register on the rising edge would read the next row instead
H, L = VDD, 0.0
PERIODS = [
    (L, H, L, H, H, H, H),
    (H, L, H, L, H, H, H),
    (H, L, L, H, H, H, H),
    (L, H, L, H, H, H, H),
    (L, H, H, L, H, H, H),
    (H, H, H, L, H, H, H),
    (H, L, H, L, H, L, H),
    (L, H, L, H, H, H, L),
    (1.2, 0.6, 1.2, 0.6, 1.2, 1.2, 1.2),
    (0.6, 1.2, 0.6, 1.2, 1.2, 1.2, 1.2),
    (L, H, H, L, H, H, H),
]
# what each row registers: trit (None where INVALID is set) and INVALID
EXPECTED = [(-1, "0"), (1, "0"), (0, "0"), (-1, "0"), (0, "0"), (None, "1"), (None, "1"),
            (None, "1"), (1, "0"), (-1, "0"), (0, "0")]


def inputs(periods=None):
    stop = (len(PERIODS) + 1.5) * PERIOD
    time = np.arange(0, stop + STEP / 2, STEP)
    latches = [logic(list(row), 30e-9, stop) for row in np.array(PERIODS).T]
    reset = trace([(0.0, 0.0), (20e-9, 0.0), (21e-9, VDD), (stop, VDD)], stop)[1]
    return time, np.array([clock(stop, periods), reset] + latches)


def write_inputs(path, time, columns):
    rows = []
    for index, at in enumerate(time):
        rows.append(" ".join(f"{at:.6e} {values[index]:.6e}" for values in columns))
    path.write_text("\n".join(rows) + "\n")


def registered(tmp_path, time, columns, supply=VDD):
    replayed = encoder.replay(time, columns, supply, tmp_path)
    instants = [(index + 1) * PERIOD + 60e-9 for index in range(len(PERIODS))]
    return replayed.sample(instants, PERIOD)


def test_crossing_is_interpolated_and_delayed():
    time = [0, 10e-9, 11e-9, 20e-9, 21e-9]
    values = [0, 0, VDD, VDD, 0]
    events = encoder.crossings(time, values, VDD / 2)
    assert [bit for _, bit in events] == [0, 1, 0]
    assert events[1][0] == pytest.approx(10.55e-9, abs=1e-15)
    assert events[2][0] == pytest.approx(20.55e-9, abs=1e-15)
    assert encoder.crossings(time, values, VDD / 4)[1][0] == pytest.approx(10.30e-9, abs=1e-15)


def test_replay_registers_each_period_on_the_falling_edge(tmp_path):
    samples = registered(tmp_path, *inputs())
    assert encoder.trits(samples) == [trit for trit, _ in EXPECTED]
    assert [invalid for _, _, invalid in samples] == [invalid for _, invalid in EXPECTED]


def test_swapped_latches_are_caught(tmp_path):
    time, columns = inputs()
    swapped = columns[[0, 1, 4, 3, 2, 5, 6, 7, 8]]
    assert encoder.trits(registered(tmp_path, time, swapped)) != [trit for trit, _ in EXPECTED]


def test_threshold_sits_at_half_the_supply(tmp_path):
    time, columns = inputs()
    expected = [trit for trit, _ in EXPECTED]
    assert encoder.trits(registered(tmp_path, time, columns, supply=VDD / 2)) != expected
    assert encoder.trits(registered(tmp_path, time, columns, supply=1.5 * VDD)) != expected


def test_saved_waveforms_replay_from_file(tmp_path):
    path = tmp_path / "encoder_inputs.txt"
    write_inputs(path, *inputs())
    samples = registered(tmp_path, *encoder.read_inputs(path))
    assert encoder.trits(samples) == [trit for trit, _ in EXPECTED]


def test_missing_column_nan_and_empty_file_fail(tmp_path):
    time, columns = inputs()
    path = tmp_path / "encoder_inputs.txt"
    write_inputs(path, time, columns[:8])
    with pytest.raises(SimulationError):
        encoder.read_inputs(path)
    columns[3][40] = np.nan
    write_inputs(path, time, columns)
    with pytest.raises(SimulationError):
        encoder.read_inputs(path)
    path.write_text("")
    with pytest.raises(SimulationError):
        encoder.read_inputs(path)
    with pytest.raises(OSError):
        encoder.read_inputs(tmp_path / "none.txt")


def test_time_running_backwards_fails(tmp_path):
    time, columns = inputs()
    time[10], time[11] = time[11], time[10]
    path = tmp_path / "encoder_inputs.txt"
    write_inputs(path, time, columns)
    with pytest.raises(SimulationError):
        encoder.read_inputs(path)


def test_clock_that_never_runs_or_stops_fails(tmp_path):
    with pytest.raises(SimulationError):
        registered(tmp_path, *inputs(periods=0))
    with pytest.raises(SimulationError):
        registered(tmp_path, *inputs(periods=5))


def test_unknown_outputs_are_never_trits():
    samples = [("x", "0", "0"), ("0", "z", "0"), ("0", "0", "x"), ("1", "0", "0")]
    assert encoder.trits(samples) == [None, None, None, 1]
    replayed = encoder.Replay([10e-9], [("1", "0", "0")], [5e-9])
    assert replayed.sample([8e-9, 12e-9], PERIOD) == [("x", "x", "x"), ("1", "0", "0")]


def test_trits_read_each_code_and_swapped_outputs_flip_the_sign():
    samples = [("1", "0", "0"), ("0", "1", "0"), ("0", "0", "0"), ("1", "1", "0"), ("1", "0", "1")]
    assert encoder.trits(samples) == [1, -1, 0, None, None]
    swapped = [(negative, positive, invalid) for positive, negative, invalid in samples]
    assert encoder.trits(swapped) == [-1, 1, 0, None, None]


def test_garbled_outputs_and_failed_simulation_fail(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("0 0 0 1\n1000 1 0 2\n")
    with pytest.raises(SimulationError):
        encoder.read_outputs(path)
    path.write_text("1000 0 0 1\n0 1 0 0\n")
    with pytest.raises(SimulationError):
        encoder.read_outputs(path)
    time, columns = inputs()
    with pytest.raises(SimulationError):
        encoder.replay(time, columns, VDD, tmp_path, program=tmp_path / "none.vvp")
    (tmp_path / "broken.vvp").write_text("not a program\n")
    with pytest.raises(SimulationError):
        encoder.replay(time, columns, VDD, tmp_path, program=tmp_path / "broken.vvp")
