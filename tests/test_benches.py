import pytest

from pastrit import benches
from pastrit.spice import SimulationError, parse_figures, read_columns, require


def test_trimmed_error_takes_the_worse_comparator_in_both_orders():
    assert benches.trimmed_error(17e-3, -14e-3) == pytest.approx(2e-3)
    assert benches.trimmed_error(14e-3, -17e-3) == pytest.approx(2e-3)


def test_trimmed_error_sign_of_each_target():
    # comparator B trimmed to +15 mV instead of -15 mV is 30 mV off
    assert benches.trimmed_error(15e-3, 15e-3) == pytest.approx(30e-3)


def test_line_sources_put_edges_on_falling_clock_edges():
    text = benches.line_sources([1, -1])
    # warm-up zeros, then +1 from 300 ns and -1 from 400 ns
    assert "299.500n {vdd+0} 300.500n {vdd+0.015}" in text
    assert "399.500n 0.015 400.500n -0.015" not in text
    assert "399.500n -0.015 400.500n 0.015" in text


def test_figures_are_read_and_garbage_is_not():
    figures = parse_figures("errors = 0\nsymbols = 100\nnoise = abc\ncode_a = 1e2\n")
    assert figures == {"errors": 0.0, "symbols": 100.0, "code_a": 100.0}
    with pytest.raises(SimulationError):
        require(figures, "errors", "missing")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, (first, second) = read_columns(path, 2)
    assert time == [0.0, 1e-9] and first == [1.0, 3.0] and second == [2.0, 4.0]
    path.write_text(" 0 1 0\n")
    with pytest.raises(SimulationError):
        read_columns(path, 2)
    path.write_text("")
    with pytest.raises(SimulationError):
        read_columns(path, 2)


def test_command_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert benches.main(["pattern"]) == 1
