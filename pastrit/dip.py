"""Supply dip through the whole front end: trits classed by the supply at their sample."""

import argparse
import os
import pathlib
import sys

import numpy as np

from pastrit import encoder, pattern, swaps
from pastrit.spice import ROOT, SimulationError, read_columns

PERIOD = 100e-9
WARMUP = 2
LATENCY = WARMUP + 1
AMPLITUDE = 30e-3
SAMPLE = 50e-9
READ = 60e-9

SEED = 47
COUNT = 160
PATTERN = ROOT / "review" / "supply_dip_pattern.txt"
LINES = ROOT / "review" / "supply_dip_lines.spice"

# the release of a network's tops comes 36 to 38 ns before its sample
WINDOW = 40e-9
MOVING = 2e-3
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98
SYMBOLS_AFTER = 20

# lowest static supply at which the front end still decodes the +-30 mV symbols, from the
# lowest_supply review run
DECODE_FLOOR = {"tt": 1.43, "ss_cold": 1.535, "ff_hot": 1.325}


def dip_lines(trits):
    """Line sources riding on the supply node, each symbol starting on a falling clock edge."""
    levels = [0] * WARMUP + list(trits) + [0]
    # adding 0.0 turns -0.0 into 0.0
    half = [level * AMPLITUDE / 2 for level in levels]
    low = [-value + 0.0 for value in half]
    points_p, points_n = [f"0 {half[0]:g}"], [f"0 {low[0]:g}"]
    for index in range(1, len(levels)):
        edge = (index + 1) * PERIOD
        early, late = f"{(edge - 0.5e-9) * 1e9:.3f}n", f"{(edge + 0.5e-9) * 1e9:.3f}n"
        points_p.append(f"{early} {half[index - 1]:g} {late} {half[index]:g}")
        points_n.append(f"{early} {low[index - 1]:g} {late} {low[index]:g}")
    text = "vlinep linep_source vdd pwl(" + "\n+ ".join(points_p) + ")\n"
    text += "rlinep linep_source linep 1k\n"
    text += "vlinen linen_source 0 pwl(" + "\n+ ".join(points_n) + ")\n"
    text += "rlinen linen_source linen 1k\n"
    return text


def edges(time, values, reference):
    """Level of values against half of reference at the first sample, then each crossing."""
    ratio = np.asarray(values, dtype=float) / np.asarray(reference, dtype=float)
    return encoder.crossings(time, ratio, 0.5, delay=0.0)


def intervals(events, stop, level):
    """Spans (from, to) in which a signal, given as (time, bit) events, holds level."""
    spans = []
    since = None
    for at, bit in events:
        if bit == level and since is None:
            since = at
        elif bit != level and since is not None:
            spans.append((since, at))
            since = None
    if since is not None:
        spans.append((since, stop))
    return spans


def classify(sent, received, supply, moving, sample_times, ready_fall, ready_return, floor):
    """Counts of each class of registered trit.

    received[k + LATENCY] answers sent[k]; supply, moving and sample_times hold
    the supply at each symbol's sample, whether it moved in the window before
    it, and the sample's time. A trit reads valid when it is not None."""
    if not (len(sent) == len(supply) == len(moving) == len(sample_times)):
        raise ValueError("sent, supply, moving and sample times differ in length")
    counts = dict.fromkeys(("before_symbols", "before_errors", "below_valid", "below_wrong",
                            "slope_trits", "slope_wrong", "between_wrong",
                            "after_symbols", "after_errors"), 0)
    for index, value in enumerate(sent):
        position = index + LATENCY
        answer = received[position] if position < len(received) else None
        wrong = answer is not None and answer != value
        in_range = SUPPLY_LOW <= supply[index] <= SUPPLY_HIGH
        if sample_times[index] >= ready_return:
            counts["after_symbols"] += 1
            counts["after_errors"] += int(answer != value)
        elif supply[index] < floor:
            counts["below_valid"] += int(answer is not None)
            counts["below_wrong"] += int(wrong)
        elif in_range and moving[index]:
            counts["slope_trits"] += 1
            counts["slope_wrong"] += int(wrong)
        elif in_range and sample_times[index] < ready_fall:
            counts["before_symbols"] += 1
            counts["before_errors"] += int(answer != value)
        else:
            counts["between_wrong"] += int(wrong)
    return counts


def read_supply(path):
    time, (supply,) = read_columns(path, 1)
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (np.all(np.isfinite(supply)) and np.all(supply > 0)):
        raise SimulationError(f"{path}: a supply sample is not a positive number")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time does not run forward")
    return time, supply


def post(folder, corner):
    if corner not in DECODE_FLOOR:
        raise SimulationError(f"no decode floor for corner {corner!r}")
    floor = DECODE_FLOOR[corner]
    sent = pattern.read(PATTERN)
    time, columns = encoder.read_inputs(folder / "encoder_inputs.txt")
    supply_time, supply = read_supply(folder / "supply.txt")
    if len(supply_time) != len(time) or np.any(supply_time != time):
        raise SimulationError("the supply and the encoder inputs have different time points")

    # logic levels are taken at half the supply of the moment
    replayed = encoder.replay(time, columns / supply, 1.0, folder)
    stop = float(time[-1])
    periods = int((stop - READ) / PERIOD)
    outputs = replayed.sample([(index + 1) * PERIOD + READ for index in range(periods)], PERIOD)
    received = encoder.trits(outputs)
    count = min(len(sent), periods - LATENCY)
    sent = sent[:count]

    ready = edges(time, columns[encoder.INPUTS.index("ready")], supply)
    falls = [at for at, bit in ready[1:] if bit == 0]
    rises = [at for at, bit in ready[1:] if bit == 1]
    if ready[0][1] != 1 or not falls:
        raise SimulationError("READY was not high before the dip, or never fell")
    if not rises or rises[-1] < falls[0]:
        raise SimulationError("READY did not return")
    ready_return = rises[-1]

    sample_times = [(index + LATENCY) * PERIOD + SAMPLE for index in range(count)]
    at_sample = np.interp(sample_times, time, supply)
    at_release = np.interp([at - WINDOW for at in sample_times], time, supply)
    moving = np.abs(at_sample - at_release) > MOVING
    counts = classify(sent, received, at_sample, moving, sample_times, falls[0], ready_return, floor)
    if counts["after_symbols"] < SYMBOLS_AFTER:
        raise SimulationError(f"only {counts['after_symbols']} symbols after READY returned")

    for low, high in intervals(ready, stop, 0):
        print(f"READY low from {low * 1e6:.3f} to {high * 1e6:.3f} us")
    flagged = [(at, int(state[2] == "1")) for at, state in zip(replayed.times, replayed.states)]
    for low, high in intervals(flagged, stop, 1):
        print(f"INVALID high from {low * 1e6:.3f} to {high * 1e6:.3f} us")

    print(f"decode_floor_v = {floor}")
    print(f"ready_fall_us = {falls[0] * 1e6:.4f}")
    print(f"ready_fall_v = {np.interp(falls[0], time, supply):.4f}")
    print(f"ready_rise_us = {ready_return * 1e6:.4f}")
    print(f"ready_rise_v = {np.interp(ready_return, time, supply):.4f}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    for name, value in swaps.figures(folder / swaps.FILE).items():
        print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pastrit.dip")
    parser.add_argument("action", nargs="?", default="post", choices=["post", "lines"])
    action = parser.parse_args(argv).action
    if action == "lines":
        trits = pattern.generate(COUNT, SEED)
        with open(PATTERN, "w") as handle:
            handle.write(f"# generated by python3 -m pastrit.dip lines, seed {SEED}\n")
            handle.writelines(f"{value:+d}\n" if value else "0\n" for value in trits)
        with open(LINES, "w") as handle:
            handle.write("* generated by python3 -m pastrit.dip lines from supply_dip_pattern.txt\n")
            handle.write(dip_lines(trits))
        return 0
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"dip: {missing.args[0]} is not set: run this post script through signoff", file=sys.stderr)
        return 1
    try:
        post(folder, corner)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"dip: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
