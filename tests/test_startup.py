import math

import numpy as np
import pytest

from pastrit.spice import SimulationError
from pastrit.startup import (early_trits, first_high, main, power_up, ready, settled_at,
                             trit_instants, value_at)


def exponential(final, delay, tau, stop=20e-6, step=10e-9):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if t < delay else final * (1 - math.exp(-(t - delay) / tau)) for t in time]
    return time, values


def test_exponential_enters_the_band_after_three_time_constants():
    time, values = exponential(100e-9, 2e-6, 1e-6)
    entered = settled_at(time, values, 0, 1e-6, 20e-6, 100e-9)
    assert entered == pytest.approx(2e-6 + 1e-6 * math.log(20), abs=20e-9)


def test_slower_current_settles_later():
    fast = settled_at(*exponential(100e-9, 2e-6, 0.5e-6), 0, 1e-6, 20e-6, 100e-9)
    slow = settled_at(*exponential(100e-9, 2e-6, 1e-6), 0, 1e-6, 20e-6, 100e-9)
    assert fast < slow


def test_overshoot_counts_until_it_returns_to_the_band():
    time = [index * 10e-9 for index in range(2001)]
    values = [100e-9 * (1 + 0.3 * math.exp(-(t - 2e-6) / 1e-6)) if t >= 2e-6 else 0.0 for t in time]
    entered = settled_at(time, values, 0, 1e-6, 20e-6, 100e-9)
    assert entered == pytest.approx(2e-6 + 1e-6 * math.log(6), abs=20e-9)


def test_current_that_never_starts_never_settles():
    time, values = exponential(1e-12, 2e-6, 1e-6)
    assert settled_at(time, values, 0, 1e-6, 20e-6, 100e-9) == float("inf")


def test_current_settled_away_from_the_reference_never_settles():
    high = settled_at(*exponential(130e-9, 2e-6, 1e-6), 0, 1e-6, 20e-6, 100e-9)
    low = settled_at(*exponential(80e-9, 2e-6, 1e-6), 0, 1e-6, 20e-6, 100e-9)
    near = settled_at(*exponential(105e-9, 2e-6, 1e-6), 0, 1e-6, 20e-6, 100e-9)
    assert high == low == float("inf") and near < 10e-6


def test_dead_reference_fails():
    time, values = exponential(100e-9, 2e-6, 1e-6)
    with pytest.raises(SimulationError):
        settled_at(time, values, 0, 1e-6, 20e-6, 0.0)


def test_trits_counted_only_while_valid_before_settling():
    instants = trit_instants(0, 20e-6)
    assert len(instants) == 199
    assert instants[0] == pytest.approx(0.12e-6) and instants[-1] == pytest.approx(19.92e-6)
    invalid = ["1" if t < 3.05e-6 else "0" for t in instants]
    # trits registered at 3.12, 3.22, ... before 4 us
    assert early_trits(instants, invalid, 4e-6) == 9
    assert early_trits(instants, invalid, 3e-6) == 0
    assert early_trits(instants, ["1"] * len(instants), 20e-6) == 0


def test_unknown_invalid_counts_as_a_valid_trit():
    assert early_trits([1e-6, 2e-6, 3e-6, 4e-6], ["x", "1", "z", "0"], 3.5e-6) == 2


def test_sample_outside_the_record_fails():
    with pytest.raises(SimulationError):
        value_at([0, 1e-6], [0, 1], 2e-6)


def test_first_high_finds_the_rising_edge_only():
    time = [index * 10e-9 for index in range(1001)]
    ready = [1.8 if 4e-6 <= t < 6e-6 else 0.0 for t in time]
    assert first_high(time, ready, 0.9, 0, 10e-6) == pytest.approx(4e-6)
    assert first_high(time, ready, 0.9, 5e-6, 10e-6) == float("inf")
    assert first_high(time, [1.8 - v for v in ready], 0.9, 0, 10e-6) == pytest.approx(6e-6)


def power_up_file(path, final, reference=30e-9, ready_at=2.95e-6, clock_stop=6e-6, planted=()):
    time, trim = exponential(final, 2.5e-6, 0.5e-6, stop=6e-6)
    rows = [f"{t} {current} {t} {reference}\n" for t, current in zip(time, trim)]
    (path / "power_up.txt").write_text("".join(rows))

    # encoder inputs: a decided zero trit on both latches, READY rising at ready_at
    time = np.arange(0, 6e-6 + 0.5e-9, 1e-9)
    phase = np.mod(time, 100e-9)
    clock = np.where((phase >= 50e-9) & (phase < 100e-9) & (time < clock_stop), 1.8, 0.0)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    reset = np.where(time >= 20e-9, 1.8, 0.0)
    ready = np.where(time >= ready_at, 1.8, 0.0)
    columns = [clock, reset, high, low, low, high, high, high, ready]
    rows = [" ".join(f"{t:.9e} {values[index]:.4f}" for values in columns)
            for index, t in enumerate(time)]
    (path / "encoder_inputs.txt").write_text("\n".join(rows) + "\n")

    # network select swapping 5 ns after each falling edge, and at each planted instant
    swaps = [edge + 5e-9 for edge in np.arange(100e-9, clock_stop, 100e-9)] + list(planted)
    select = np.where(np.array([sum(1 for swap in swaps if swap <= t) for t in time]) % 2, 0.0, 1.8)
    rows = [f"{t:.9e} {level:.4f} {t:.9e} {edge:.4f}" for t, level, edge in zip(time, select, clock)]
    (path / "swaps.txt").write_text("\n".join(rows) + "\n")


def test_power_up_counts_valid_trits_before_the_slice_current_settles(tmp_path):
    power_up_file(tmp_path, 30e-9)
    figures = power_up(tmp_path, 1.8)
    # trits registered at 3.02, 3.12, ... 4.92 us are valid, and those before 4.0 us early
    assert figures["valid_trits"] == 20
    assert figures["early_trits"] == 10


def test_power_up_counts_swaps_from_the_end_of_the_ramp(tmp_path):
    power_up_file(tmp_path, 30e-9)
    figures = power_up(tmp_path, 1.8)
    assert figures["swaps_rising"] == 0
    assert figures["swaps_falling"] == 40
    power_up_file(tmp_path, 30e-9, planted=[1.553e-6, 3.053e-6])
    figures = power_up(tmp_path, 1.8)
    assert figures["swaps_rising"] == 1
    assert figures["swaps_falling"] == 40


def test_power_up_counts_every_valid_trit_when_the_current_never_comes_up(tmp_path):
    power_up_file(tmp_path, 10e-9)
    figures = power_up(tmp_path, 1.8)
    assert figures["early_trits"] == figures["valid_trits"] == 20


def test_power_up_without_a_clock_fails(tmp_path):
    power_up_file(tmp_path, 30e-9, clock_stop=0)
    with pytest.raises(SimulationError):
        power_up(tmp_path, 1.8)
    power_up_file(tmp_path, 30e-9, clock_stop=3e-6)
    with pytest.raises(SimulationError):
        power_up(tmp_path, 1.8)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["ramps"]) == 1
    assert main(["power_up"]) == 1
    (tmp_path / "startup_bias.txt").write_text("0 1 0 1 0 1 0 x 0 1\n")
    (tmp_path / "power_up.txt").write_text("0 1\n")
    assert main(["ramps"]) == 1
    assert main(["power_up"]) == 1
    power_up_file(tmp_path, 30e-9)
    (tmp_path / "encoder_inputs.txt").write_text("0 1 0 1\n")
    assert main(["power_up"]) == 1
    (tmp_path / "encoder_inputs.txt").unlink()
    assert main(["power_up"]) == 1
    assert main([]) == 2
    assert "settle_us" not in capsys.readouterr().out


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["ramps"]) == 1


def ready_file(path, ready_at=None, fall_at=None, stop=30e-6, supply=1.8, trim_level=0.02):
    time = np.arange(0, stop + 0.5e-9, 10e-9)
    vdd = np.minimum(time / 1e-6, 1) * supply
    level = np.zeros_like(time)
    if ready_at is not None:
        level = np.where(time >= ready_at, supply, 0.0)
    if fall_at is not None:
        level = np.where(time >= fall_at, 0.0, supply)
    trim = np.full_like(time, trim_level)
    low = np.zeros_like(time)
    columns = [vdd, level, trim, low, low, low, level]
    rows = [" ".join(f"{t:.9e} {values[index]:.5f}" for values in columns)
            for index, t in enumerate(time)]
    (path / "ready_start.txt").write_text("\n".join(rows) + "\n")


def test_ready_time_counts_from_the_end_of_the_ramp(tmp_path):
    ready_file(tmp_path, ready_at=7.5e-6)
    figures = ready(tmp_path, 1.8)
    assert figures["ready_us"] == pytest.approx(6.5, abs=0.011)
    assert figures["ready_missing"] == 0
    assert figures["trim_end_v"] == pytest.approx(0.02)
    ready_file(tmp_path, ready_at=3.25e-6)
    assert ready(tmp_path, 1.8)["ready_us"] == pytest.approx(2.25, abs=0.011)


def test_ready_that_never_rises_is_missing(tmp_path):
    ready_file(tmp_path)
    figures = ready(tmp_path, 1.8)
    assert figures["ready_missing"] == 1
    assert figures["ready_us"] == float("inf")


def test_ready_that_only_falls_is_missing(tmp_path):
    ready_file(tmp_path, fall_at=5e-6)
    assert ready(tmp_path, 1.8)["ready_missing"] == 1


def test_ready_below_half_the_supply_is_missing(tmp_path):
    ready_file(tmp_path, ready_at=5e-6, supply=1.8)
    assert ready(tmp_path, 4.0)["ready_missing"] == 1
    assert ready(tmp_path, 1.62)["ready_missing"] == 0


def test_ready_record_cut_short_or_garbled_fails(tmp_path, monkeypatch):
    ready_file(tmp_path, ready_at=5e-6, stop=20e-6)
    with pytest.raises(SimulationError):
        ready(tmp_path, 1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "ready_start.txt").write_text("0 1 0 1 0 1 0 1 0 1 0 1 0 x\n")
    assert main(["ready"]) == 1
    (tmp_path / "ready_start.txt").unlink()
    assert main(["ready"]) == 1
