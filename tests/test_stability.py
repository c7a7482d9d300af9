import cmath
import math

import pytest

from pastrit.spice import SimulationError
from pastrit.stability import main, phase_margin


def two_pole_loop(gain, first, second, points=400):
    frequency, magnitude, phase = [], [], []
    for index in range(points):
        f = 10 ** (1 + 8 * index / (points - 1))
        loop = gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
        frequency.append(f)
        magnitude.append(abs(loop))
        phase.append(math.degrees(cmath.phase(loop)))
    return frequency, magnitude, phase


def exact_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.hypot(1, middle / first) / math.hypot(1, middle / second) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("second", [1e6, 3e5, 1e7])
def test_two_pole_loop_gives_its_margin(second):
    margin, crossing = phase_margin(*two_pole_loop(1000, 1e3, second))
    assert margin == pytest.approx(exact_margin(1000, 1e3, second), abs=0.5)
    assert 1e5 < crossing < 2e6


def test_margin_falls_as_the_second_pole_comes_in():
    near, _ = phase_margin(*two_pole_loop(1000, 1e3, 3e5))
    far, _ = phase_margin(*two_pole_loop(1000, 1e3, 1e7))
    assert near < 60 < far


def test_phase_reported_in_wrapped_form_gives_the_same_margin():
    frequency, magnitude, phase = two_pole_loop(1000, 1e3, 1e6)
    wrapped = [value + 360 for value in phase]
    assert phase_margin(frequency, magnitude, wrapped)[0] == pytest.approx(
        phase_margin(frequency, magnitude, phase)[0])


def test_loop_below_unity_fails():
    with pytest.raises(SimulationError):
        phase_margin(*two_pole_loop(0.5, 1e3, 1e6))


def test_loop_that_never_crosses_fails():
    frequency, magnitude, phase = two_pole_loop(1000, 1e3, 1e6, points=50)
    with pytest.raises(SimulationError):
        phase_margin(frequency[:5], magnitude[:5], phase[:5])


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    (tmp_path / "stability.txt").write_text("1e3 10 1e3 abc\n")
    assert main() == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_figure_is_printed(tmp_path, monkeypatch, capsys):
    frequency, magnitude, phase = two_pole_loop(1000, 1e3, 1e6)
    rows = "".join(f"{f} {m} {f} {p}\n" for f, m, p in zip(frequency, magnitude, phase))
    (tmp_path / "stability.txt").write_text(rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = capsys.readouterr().out
    value = float(printed.split("phase_margin_deg = ")[1].split()[0])
    assert value == pytest.approx(exact_margin(1000, 1e3, 1e6), abs=0.5)
