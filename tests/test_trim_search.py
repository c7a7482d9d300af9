import pytest

from ngspice_toy import run_toy

SEARCH = """
let sar_target_a = {target_a}
let sar_target_b = {target_b}
let sar_warmup = 4
source benches/lib/trim_search.ngs
echo "code_a = $&sar_code_a"
echo "code_b = $&sar_code_b"
"""


def threshold(offset, code, step=0.6e-3):
    return offset + step * (code - 128)


def search(tmp_path, target_a=15e-3, target_b=-15e-3, *edits):
    return run_toy(tmp_path, SEARCH.format(target_a=target_a, target_b=target_b), *edits)


def test_codes_straddle_their_targets(tmp_path):
    code, figures, _ = search(tmp_path)
    assert code == 0
    code_a, code_b = int(figures["code_a"]), int(figures["code_b"])
    # comparator A: slots 0 and 1 (offsets 7.3 and -12.1 mV), through both networks
    mean_a = (7.3e-3 - 12.1e-3) / 2
    mean_b = (21.7e-3 - 3.3e-3) / 2
    assert abs(threshold(mean_a, code_a) - 15e-3) < 0.6e-3 + abs(7.3e-3 + 12.1e-3) / 2
    assert abs(threshold(mean_b, code_b) + 15e-3) < 0.6e-3 + abs(21.7e-3 + 3.3e-3) / 2


def test_known_codes_with_equal_networks(tmp_path):
    # thresholds 2.1 mV at code 128 on both networks: +15 mV lies between codes 149 and 150
    code, figures, _ = search(tmp_path, 15e-3, -15e-3,
                              ("t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m", "t0=2.1m t1=2.1m t2=2.1m t3=2.1m"))
    assert code == 0
    assert figures["code_a"] == 149
    # -15 mV lies between codes 99 and 100 (thresholds -15.3 and -14.7 mV)
    assert figures["code_b"] == 99


def test_targets_swapped_between_comparators(tmp_path):
    code, figures, _ = search(tmp_path, -15e-3, 15e-3,
                              ("t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m", "t0=2.1m t1=2.1m t2=2.1m t3=2.1m"))
    assert code == 0
    assert figures["code_a"] == 99
    assert figures["code_b"] == 149


def test_reversed_comparator_is_not_trimmed(tmp_path):
    code, figures, _ = search(tmp_path, 15e-3, -15e-3, ("lsb=0.6m", "lsb=-0.6m"))
    assert code == 0
    assert figures["code_a"] in (0, 1, 254, 255)


def test_undecided_comparator_fails_the_search(tmp_path):
    code, figures, out = search(tmp_path, 15e-3, -15e-3, ("decided=1.8", "decided=0"))
    assert code == 3
    assert "undecided" in out
    assert "code_a" not in figures


def test_search_then_bisection(tmp_path):
    control = SEARCH.format(target_a=15e-3, target_b=-15e-3) + """
setplot const
let th_center = vector(4)
let th_center[0] = 0.015
let th_center[1] = 0.015
let th_center[2] = -0.015
let th_center[3] = -0.015
let th_span = 0.004
let th_steps = 10
let th_warmup = 4
source benches/lib/threshold.ngs
echo "trimmed_a = $&th_result0"
"""
    code, figures, out = run_toy(tmp_path, control,
                                 ("t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m", "t0=2.1m t1=2.1m t2=2.1m t3=2.1m"))
    assert code == 0
    assert "Error" not in out
    # code 149 puts comparator A's threshold at 2.1 + 0.6 * 21 = 14.7 mV
    assert figures["trimmed_a"] == pytest.approx(14.7e-3, abs=50e-6)
