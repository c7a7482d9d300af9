import pytest

from ngspice_toy import ROOT, run_toy
from pastrit.spice import SimulationError
from pastrit.swaps import count, figures, main, read

CASES = ROOT / "tests" / "cases"


def test_clean_waveform_swaps_once_after_each_falling_edge():
    swaps = count(read(CASES / "swaps_clean.txt"))
    assert (swaps.rising, swaps.falling) == (0, 3)
    assert (swaps.falling_edges, swaps.falling_edges_wrong) == (3, 0)
    assert swaps.wrong == []


def test_planted_swap_is_found_at_its_rising_edge():
    swaps = count(read(CASES / "swaps_planted.txt"))
    assert (swaps.rising, swaps.falling) == (1, 3)
    assert swaps.falling_edges_wrong == 0
    [(transient, instant, after)] = swaps.wrong
    assert transient == 1
    assert instant == pytest.approx(253.2e-9, abs=0.05e-9)
    assert after == pytest.approx(3.2e-9, abs=0.05e-9)


def test_swaps_on_the_rising_edges_only():
    swaps = count(read(CASES / "swaps_rising_edges.txt"))
    assert (swaps.rising, swaps.falling) == (4, 0)
    assert (swaps.falling_edges, swaps.falling_edges_wrong) == (3, 3)


def test_counting_starts_at_start():
    swaps = count(read(CASES / "swaps_planted.txt"), start=260e-9)
    assert (swaps.rising, swaps.falling) == (0, 1)
    assert swaps.falling_edges == 1


def test_appended_transients_are_counted_apart(tmp_path):
    path = tmp_path / "swaps.txt"
    path.write_text((CASES / "swaps_clean.txt").read_text() + (CASES / "swaps_planted.txt").read_text())
    assert len(read(path)) == 2
    swaps = count(read(path))
    assert (swaps.rising, swaps.falling, swaps.falling_edges) == (1, 6, 6)
    assert swaps.wrong[0][0] == 2


def test_missing_empty_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    path = tmp_path / "swaps.txt"
    clean = (CASES / "swaps_clean.txt").read_text().splitlines()
    for text in ["", "\n\n",
                 "\n".join(clean[:5] + [" 1e-7 1.8 1e-7"] + clean[5:]),
                 "\n".join(clean[:5] + [" 1e-7 x 1e-7 0"] + clean[5:]),
                 "\n".join(clean[:5] + [" 1e-7 nan 1e-7 0"] + clean[5:]),
                 "\n".join(clean[:5] + [" 1e-7 1.8 2e-7 0"] + clean[5:]),
                 clean[0] + "\n"]:
        path.write_text(text)
        assert main([]) == 1
    assert "swaps_rising" not in capsys.readouterr().out


def test_a_still_clock_fails(tmp_path):
    path = tmp_path / "swaps.txt"
    path.write_text("".join(f"{index}e-9 1.8 {index}e-9 0\n" for index in range(100)))
    with pytest.raises(SimulationError):
        count(read(path))
    path.write_text("".join(f"{index}e-9 1.8 {index}e-9 {1.8 if index > 50 else 0}\n"
                            for index in range(100)))
    with pytest.raises(SimulationError):
        count(read(path))


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "swaps.txt").write_text((CASES / "swaps_planted.txt").read_text())
    assert main([]) == 0
    out = capsys.readouterr().out
    assert "swaps_rising = 1\n" in out
    assert "swaps_falling = 3\n" in out
    assert "0.2532 us, 3.20 ns after a rising clock edge" in out


STAIRCASE = """let th_center = vector(4) * 0
let th_span = 0.032
let th_steps = 3
let th_warmup = 4
source benches/lib/threshold.ngs
"""


def test_staircase_appends_its_select_and_clock(tmp_path):
    code, _, out = run_toy(tmp_path, STAIRCASE + "source benches/lib/threshold.ngs\n")
    assert code == 0, out
    transients = read(tmp_path / "swaps.txt")
    assert len(transients) == 2
    values = figures(tmp_path / "swaps.txt")
    # falling edges at 100 ns to 1.6 us in each transient, which stops at 1.697 us
    assert values["swaps_rising"] == 0
    assert values["swaps_falling"] == values["falling_edges"] == 32
    assert values["falling_edges_wrong"] == 0


def test_staircase_with_late_swaps_counts_them_at_rising_edges(tmp_path):
    code, _, out = run_toy(tmp_path, STAIRCASE, ("swap_delay=5n", "swap_delay=53n"))
    assert code == 0, out
    values = figures(tmp_path / "swaps.txt")
    assert values["swaps_falling"] == 0
    assert values["swaps_rising"] == values["falling_edges_wrong"] == 16
