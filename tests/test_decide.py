import re

import pytest

from ngspice_toy import ROOT, run_toy

TOY = ROOT / "tests" / "cases" / "decide_toy.sp"
RUN = "source benches/lib/decide.ngs"
SET = {0: -43.9e-3, 128: 7.3e-3, 255: 58.1e-3}


def thresholds(out):
    return {int(code): float(value) * 1e-3
            for code, value in re.findall(r"^code (\d+): threshold (\S+) mV", out, re.M)}


def test_known_thresholds_and_no_errors(tmp_path):
    code, figures, out = run_toy(tmp_path, RUN, toy=TOY)
    assert code == 0
    assert figures["errors"] == 0
    found = thresholds(out)
    assert found.keys() == SET.keys()
    for word, value in SET.items():
        assert found[word] == pytest.approx(value, abs=0.15e-3), word


def test_threshold_within_overdrive_still_decides(tmp_path):
    # 3 mV of movement stays inside the 5 mV overdrive
    code, figures, _ = run_toy(tmp_path, RUN, ("moved=0", "moved=3m"), toy=TOY)
    assert code == 0
    assert figures["errors"] == 0


@pytest.mark.parametrize("moved", ["6m", "-6m"])
def test_threshold_beyond_overdrive_counts_half_the_checks(tmp_path, moved):
    # upward movement fails the decisions above, downward the ones below: 4 of 8 at each code
    code, figures, out = run_toy(tmp_path, RUN, ("moved=0", f"moved={moved}"), toy=TOY)
    assert code == 0
    assert figures["errors"] == 12
    side = "above" if not moved.startswith("-") else "below"
    assert out.count(f"5 mV {side}") == 12


def test_swapped_outputs_fail(tmp_path):
    code, _, out = run_toy(tmp_path, RUN, ("bsn sn 0", "bsn rn 0"), ("brn rn 0", "brn sn 0"), toy=TOY)
    assert code != 0
    assert "no single crossing" in out


def test_undecided_comparator_fails(tmp_path):
    code, _, out = run_toy(tmp_path, RUN, ("? 0 : 1.8\nbrn", "? 1.8 : 1.8\nbrn"), toy=TOY)
    assert code != 0
    assert "no clean decision" in out


def test_missing_output_fails(tmp_path):
    code, figures, _ = run_toy(tmp_path, RUN, ("bsn sn 0", "bsn snx 0"), ("rsn sn 0", "rsn snx 0"), toy=TOY)
    assert code != 0
    assert "errors" not in figures
