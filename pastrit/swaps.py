"""Network swaps in the whole-circuit transients, from the select and the clock in swaps.txt."""

import argparse
import bisect
import math
import os
import pathlib
import sys
from dataclasses import dataclass, field

from pastrit.spice import SimulationError

FILE = "swaps.txt"

# select levels as shares of the clock swing, with hysteresis between them
LOW = 0.3
HIGH = 0.7


@dataclass
class Swaps:
    rising: int = 0
    falling: int = 0
    falling_edges: int = 0
    falling_edges_wrong: int = 0
    wrong: list = field(default_factory=list)

    def figures(self):
        return {
            "swaps_rising": self.rising,
            "swaps_falling": self.falling,
            "falling_edges": self.falling_edges,
            "falling_edges_wrong": self.falling_edges_wrong,
        }


def read(path):
    """Transients appended by wrdata: time, select, time, clock on each line.

    A transient starts wherever the time goes back. Returns a list of
    (time, select, clock) lists, one for each transient."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    transients = []
    previous = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise SimulationError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        try:
            time, select, clock_time, clock = (float(value) for value in fields)
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in (time, select, clock)):
            raise SimulationError(f"{path}:{number}: not a finite number")
        if time != clock_time:
            raise SimulationError(f"{path}:{number}: the two time columns differ")
        if previous is None or time < previous:
            transients.append(([], [], []))
        for column, value in zip(transients[-1], (time, select, clock)):
            column.append(value)
        previous = time
    if not transients:
        raise SimulationError(f"{path}: no data")
    for index, (time, _, _) in enumerate(transients, 1):
        if len(time) < 2:
            raise SimulationError(f"{path}: transient {index} has a single point")
    return transients


def crossing(t0, t1, v0, v1, level):
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def clock_edges(time, clock, middle):
    """Rising and falling crossings of the clock through its middle level."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = clock[index - 1], clock[index]
        if before < middle <= after:
            rising.append(crossing(time[index - 1], time[index], before, after, middle))
        elif before >= middle > after:
            falling.append(crossing(time[index - 1], time[index], before, after, middle))
    return rising, falling


def select_swaps(time, select, low, high, start):
    """Instants at which the select reaches its other level, from start on."""
    state = None
    instants = []
    for index in range(len(time)):
        if time[index] < start:
            continue
        value = select[index]
        if value >= high:
            level, bound = 1, high
        elif value <= low:
            level, bound = 0, low
        else:
            continue
        if state is not None and level != state:
            instants.append(crossing(time[index - 1], time[index], select[index - 1], value, bound))
        state = level
    return instants


def count(transients, start=0.0):
    """Swaps in high and low clock phases over every transient, from start on."""
    total = Swaps()
    for number, (time, select, clock) in enumerate(transients, 1):
        bottom, top = min(clock), max(clock)
        if top - bottom <= 0:
            raise SimulationError(f"transient {number}: the clock never moves")
        middle = bottom + 0.5 * (top - bottom)
        low = bottom + LOW * (top - bottom)
        high = bottom + HIGH * (top - bottom)
        rising, falling = clock_edges(time, clock, middle)
        if not rising or not falling:
            raise SimulationError(f"transient {number}: no clock edges")
        edges = sorted([(edge, True) for edge in rising] + [(edge, False) for edge in falling])
        instants = [edge for edge, _ in edges]
        swaps = select_swaps(time, select, low, high, start)

        for instant in swaps:
            index = bisect.bisect_right(instants, instant) - 1
            if index < 0:
                high_phase, since = clock[0] >= middle, instant - time[0]
            else:
                high_phase, since = edges[index][1], instant - instants[index]
            if high_phase:
                total.rising += 1
                total.wrong.append((number, instant, since))
            else:
                total.falling += 1

        # each falling edge that a rising edge follows holds exactly one swap
        for index, (edge, is_rising) in enumerate(edges[:-1]):
            if is_rising or edge < start:
                continue
            total.falling_edges += 1
            inside = bisect.bisect_left(swaps, edges[index + 1][0]) - bisect.bisect_left(swaps, edge)
            if inside != 1:
                total.falling_edges_wrong += 1
    return total


def figures(path, start=0.0):
    """Figures of the swap count, with a line for each swap at a rising edge."""
    swaps = count(read(path), start)
    for number, instant, after in swaps.wrong:
        print(f"transient {number}: network swap at {instant * 1e6:.4f} us, "
              f"{after * 1e9:.2f} ns after a rising clock edge")
    return swaps.figures()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pastrit.swaps")
    parser.add_argument("--start", type=float, default=0.0, help="first instant counted, s")
    parser.add_argument("file", nargs="?", help=f"default: {FILE} in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    path = arguments.file or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE
    try:
        values = figures(path, arguments.start)
    except SimulationError as error:
        print(f"swaps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
