"""Command benches: the pattern through the whole front end, and trimmed drift."""

import argparse
import os
import sys

import numpy as np

from pastrit import encoder, pattern, swaps
from pastrit.spice import ROOT, SimulationError, require, run, signoff_files

PERIOD = 100e-9
WARMUP = 2
LATENCY = WARMUP + 1
AMPLITUDE = 30e-3
TARGET = 15e-3
PATTERN = ROOT / "tests" / "cases" / "pattern100.txt"
WARMUP_PERIODS = 4


def deck(title, header, netlist, body, conditions=""):
    return (f"* {title}\n.include {header}\n{conditions}.include {netlist}\n"
            f"vdd vdd 0 {{vdd}}\n.include benches/lib/front_end.spice\n"
            f".include benches/lib/reference.spice\n{body}\n.end\n")


def trim(folder, header, netlist, conditions=""):
    """Trim words for +15 mV on comparator A and -15 mV on comparator B."""
    body = f""".include benches/lib/slot_lines.spice
.control
let sar_target_a = {TARGET}
let sar_target_b = {-TARGET}
let sar_warmup = {WARMUP_PERIODS}
source benches/lib/trim_search.ngs
echo "code_a = $&sar_code_a"
echo "code_b = $&sar_code_b"
.endc"""
    figures, _ = run(folder, "trim", deck("trim search", header, netlist, body, conditions))
    code_a, code_b = require(figures, "code_a", "code_b")
    return int(code_a), int(code_b)


def fresh(folder):
    """Removes the swap record of an earlier run, since every transient appends to it."""
    (folder / swaps.FILE).unlink(missing_ok=True)


def print_swaps(folder):
    for name, value in swaps.figures(folder / swaps.FILE).items():
        print(f"{name} = {value}")


def line_sources(trits):
    """Lines driven through 1 kohm, each symbol starting on a falling clock edge."""
    levels = [0] * WARMUP + list(trits) + [0]
    points_p, points_n = [f"0 {{vdd+{levels[0] * AMPLITUDE / 2:g}}}"], [f"0 {-levels[0] * AMPLITUDE / 2:g}"]
    for index in range(1, len(levels)):
        edge = (index + 1) * PERIOD
        before, after = levels[index - 1] * AMPLITUDE / 2, levels[index] * AMPLITUDE / 2
        early, late = f"{(edge - 0.5e-9) * 1e9:.3f}n", f"{(edge + 0.5e-9) * 1e9:.3f}n"
        points_p.append(f"{early} {{vdd+{before:g}}} {late} {{vdd+{after:g}}}")
        points_n.append(f"{early} {-before:g} {late} {-after:g}")
    text = "vlinep linep_source 0 pwl(" + "\n+ ".join(points_p) + ")\n"
    text += "rlinep linep_source linep 1k\n"
    text += "vlinen linen_source 0 pwl(" + "\n+ ".join(points_n) + ")\n"
    text += "rlinen linen_source linen 1k\n"
    return text


def sample(time, values, instants):
    return np.interp(instants, time, values)


def pattern_bench():
    header, netlist, folder = signoff_files()
    if not encoder.PROGRAM.is_file():
        raise SimulationError(f"missing {encoder.PROGRAM}: run make first")
    sent = pattern.read(PATTERN)
    fresh(folder)
    code_a, code_b = trim(folder, header, netlist)
    print(f"code_a = {code_a}")
    print(f"code_b = {code_b}")

    periods = WARMUP + len(sent) + 2
    stop = (periods + 1) * PERIOD
    inputs = " ".join(f"v({name})" for name in encoder.INPUTS)
    body = f"""{line_sources(sent)}
.control
alterparam codea = {code_a}
alterparam codeb = {code_b}
reset
save {inputs} v(xfe.mux_a)
tran 0.5n {stop:g}
source benches/lib/swaps.ngs
wrdata encoder_inputs.txt {inputs}
.endc"""
    run(folder, "pattern", deck("pattern of 100 symbols", header, netlist, body))
    time, columns = encoder.read_inputs(folder / "encoder_inputs.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    replayed = encoder.replay(time, columns, vdd, folder)

    # registered outputs, read 60 ns after each falling edge
    instants = [(index + 1) * PERIOD + 60e-9 for index in range(periods)]
    outputs = replayed.sample(instants, PERIOD)
    received = encoder.trits(outputs)
    symbols, errors = pattern.count_errors(sent, received, LATENCY)
    flagged = sum(invalid == "1" for _, _, invalid in outputs[LATENCY:LATENCY + len(sent)])

    # latches read on the falling edge and on the next rising edge must agree
    falling = [(WARMUP + 1 + index) * PERIOD + 1e-9 for index in range(20)]
    rising = [instant + PERIOD / 2 - 2e-9 for instant in falling]
    disagreements = 0
    for name in ("qa", "qb"):
        latch = columns[encoder.INPUTS.index(name)]
        first = sample(time, latch, falling) > vdd / 2
        second = sample(time, latch, rising) > vdd / 2
        disagreements += int(np.sum(first != second))

    print(f"latency_found = {pattern.best_latency(sent, received, LATENCY + 3)}")
    print(f"invalid_samples = {int(flagged)}")
    print(f"edge_disagreements = {disagreements}")
    print(f"errors = {errors}")
    print(f"symbols = {symbols}")
    print_swaps(folder)


def trimmed_error(threshold_a, threshold_b, target=TARGET):
    """Larger distance of the two trimmed thresholds from +target and -target."""
    return max(abs(threshold_a - target), abs(threshold_b + target))


def drift_bench():
    """Trim at 27 C and 1.8 V, then take both thresholds at the bench's conditions.

    The staircase warms up for four periods only, to keep the twelve runs
    within the run-time budget. At ss_cold this can leave a threshold 0.25 mV
    from its value after 2 us of clocking, a small part of the drift limit.
    """
    header, netlist, folder = signoff_files()
    fresh(folder)
    # later cards win over the header's, so the trim runs at the trim conditions
    code_a, code_b = trim(folder, header, netlist, conditions=".temp 27\n.param vdd=1.8\n")
    print(f"code_a = {code_a}")
    print(f"code_b = {code_b}")
    body = f""".include benches/lib/slot_lines.spice
.control
alterparam codea = {code_a}
alterparam codeb = {code_b}
let th_center = vector(4)
let th_center[0] = {TARGET}
let th_center[1] = {TARGET}
let th_center[2] = {-TARGET}
let th_center[3] = {-TARGET}
let th_span = 0.024
let th_steps = 7
let th_warmup = {WARMUP_PERIODS}
source benches/lib/threshold.ngs
echo "threshold_a = $&th_result0"
echo "threshold_a_other = $&th_result1"
echo "threshold_b = $&th_result2"
echo "threshold_b_other = $&th_result3"
.endc"""
    figures, _ = run(folder, "threshold", deck("trimmed thresholds", header, netlist, body))
    a_first, a_second, b_first, b_second = require(
        figures, "threshold_a", "threshold_a_other", "threshold_b", "threshold_b_other")
    threshold_a = (a_first + a_second) / 2
    threshold_b = (b_first + b_second) / 2
    print(f"threshold_a_mv = {1e3 * threshold_a:.4f}")
    print(f"threshold_b_mv = {1e3 * threshold_b:.4f}")
    print(f"error_mv = {1e3 * trimmed_error(threshold_a, threshold_b):.4f}")
    print_swaps(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pastrit.benches")
    parser.add_argument("bench", choices=["pattern", "drift"])
    bench = parser.parse_args(argv).bench
    try:
        pattern_bench() if bench == "pattern" else drift_bench()
    except (SimulationError, ValueError) as failure:
        print(f"{bench}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
