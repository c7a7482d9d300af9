"""Lowest static supply at which the front end still decodes, with the trim words of 1.8 V."""

import argparse
import dataclasses
import sys

import numpy as np

from pastrit import benches, encoder, pattern
from pastrit.spice import SimulationError, parse_figures, read_columns, run, signoff_files

PERIOD = 100e-9
CLOCK_RISE = 50e-9
READ_POINT = 45e-9
AMPLITUDE = 30e-3
TRIM_SUPPLY_MV = 1800
START_MV = 1620
STEP_MV = 20
FLOOR_MV = 1300
RESOLUTION_MV = 5

# decode window of each threshold with 5 mV kept for noise
WINDOW_A = (5e-3, 25e-3)
WINDOW_B = (-25e-3, -5e-3)

SPAN = 0.045
STEPS = 8
WARMUP_PERIODS = 4
SYMBOL_PERIODS = 5
MEASURED_PERIODS = (2, 3, 4)
SAVED = ("clk", "deca", "decb", "qa", "qb", "vdd", "vcm", "linep_source", "linen_source", "ready")
PATTERN_SYMBOLS = 20
TIMEOUT = 1800

# slot_read.ngs and threshold.ngs end a run with exit 3 on these
STOPS = (
    ("comparator undecided", "undecided"),
    ("latch output between levels", "latch between levels"),
    ("outside its span", "threshold beyond the search span"),
)

# symbol runs: level of the even and odd periods, and the latch reads (qa, qb) they must give
SYMBOL_RUNS = (
    ("zero", 0.0, 0.0),
    ("alternate", AMPLITUDE, -AMPLITUDE),
)


def expected_reads(difference):
    if difference > AMPLITUDE / 2:
        return (1, 1)
    if difference < -AMPLITUDE / 2:
        return (0, 0)
    return (0, 1)


@dataclasses.dataclass
class Point:
    supply_mv: int
    thresholds: tuple = None
    decision_a: float = None
    decision_b: float = None
    misreads: int = 0
    ready: float = None
    stop: str = ""

    @property
    def failures(self):
        reasons = []
        if self.stop:
            reasons.append(self.stop)
        if self.thresholds is not None:
            reasons += window_failures(self.thresholds)
        elif not self.stop:
            reasons.append("no thresholds")
        for name, value in (("A", self.decision_a), ("B", self.decision_b)):
            if value is None:
                reasons.append(f"{name} undecided on a symbol")
            elif value > READ_POINT:
                reasons.append(f"{name} decides after the read point")
        if self.misreads:
            reasons.append(f"{self.misreads} symbols misread")
        return reasons

    @property
    def decodes(self):
        return not self.failures


def window_failures(thresholds):
    """Reasons why four thresholds (A through B and A, B through B and A, V) do not decode."""
    if len(thresholds) != 4:
        raise ValueError("four thresholds expected")
    reasons = []
    for index, value in enumerate(thresholds):
        name, low, high = ("A", *WINDOW_A) if index < 2 else ("B", *WINDOW_B)
        network = "B" if index % 2 == 0 else "A"
        if not low <= value <= high:
            reasons.append(f"{name} through {network} at {1e3 * value:.2f} mV")
    return reasons


def crossing(time, values, level, start, stop):
    """First upward crossing of level between start and stop, interpolated, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    for index in inside[1:]:
        if values[index - 1] <= level < values[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def decision_times(time, clock, decision, supply, periods):
    """Time from each rising clock edge to the comparator's decision, None where it never decides.

    The decided flag must be low at the clock edge, else a stale decision would
    read as an instant one."""
    half = supply / 2
    times = []
    for period in periods:
        nominal = period * PERIOD + CLOCK_RISE
        edge = crossing(time, clock, half, nominal - 10e-9, nominal + 10e-9)
        if edge is None:
            raise SimulationError(f"no rising clock edge in period {period}")
        if np.interp(edge, time, decision) > half:
            raise SimulationError(f"decided flag high at the clock edge of period {period}")
        decided = crossing(time, decision, half, edge, edge + PERIOD / 2)
        times.append(None if decided is None else decided - edge)
    return times


def read_symbol_run(path, supply, even, odd):
    """Slowest decision of A and B, latch misreads and READY from one symbol run.

    Fails when the supply, VCM, clock or line levels do not follow the swept supply."""
    time, columns = read_columns(path, len(SAVED))
    time = np.asarray(time)
    wave = {name: np.asarray(column) for name, column in zip(SAVED, columns)}
    half = supply / 2

    checks = (
        ("vdd", np.max(np.abs(wave["vdd"] - supply)), 1e-4),
        ("vcm", abs(np.mean(wave["vcm"]) - supply / 2), 5e-3),
        ("clock high", abs(np.max(wave["clk"]) - supply), 20e-3),
    )
    for name, error, allowed in checks:
        if error > allowed:
            raise SimulationError(f"{path}: {name} does not follow the {supply:.3f} V supply")

    misreads = 0
    slowest = {"deca": 0.0, "decb": 0.0}
    for period in MEASURED_PERIODS:
        level = odd if period % 2 else even
        instant = period * PERIOD + CLOCK_RISE
        difference = (np.interp(instant, time, wave["linep_source"]) - np.interp(instant, time, wave["vdd"])
                      - np.interp(instant, time, wave["linen_source"]))
        if abs(difference - level) > 1e-4:
            raise SimulationError(f"{path}: line difference {difference:.4f} V where {level:.4f} V was set")
        read = tuple(int(np.interp(instant + READ_POINT, time, wave[name]) > half) for name in ("qa", "qb"))
        misreads += int(read != expected_reads(level))

    for name in slowest:
        for value in decision_times(time, wave["clk"], wave[name], supply, MEASURED_PERIODS):
            slowest[name] = None if value is None or slowest[name] is None else max(slowest[name], value)
    return slowest["deca"], slowest["decb"], misreads, float(wave["ready"][-1])


def supply_conditions(supply_mv):
    # a later card wins over the header's, so every {vdd} of the bench follows
    return f".param vdd={supply_mv / 1000:.4f}\n"


def point_body(code_a, code_b):
    saved = " ".join(f"v({name})" for name in SAVED)
    lines = [".include benches/lib/slot_lines.spice", ".control",
             f"alterparam codea = {code_a}", f"alterparam codeb = {code_b}", "reset", f"save {saved}"]
    for name, even, odd in SYMBOL_RUNS:
        lines += [f"alter vlevelp_even dc = {even / 2:g}", f"alter vleveln_even dc = {-even / 2:g}",
                  f"alter vlevelp_odd dc = {odd / 2:g}", f"alter vleveln_odd dc = {-odd / 2:g}",
                  f"tran 0.2n {SYMBOL_PERIODS * PERIOD:g}", f"wrdata symbols_{name}.txt {saved}"]
    lines += ["setplot const", "let th_center = vector(4)"]
    lines += [f"let th_center[{index}] = {value:g}"
              for index, value in enumerate((benches.TARGET, benches.TARGET, -benches.TARGET, -benches.TARGET))]
    lines += [f"let th_span = {SPAN:g}", f"let th_steps = {STEPS}", f"let th_warmup = {WARMUP_PERIODS}",
              "source benches/lib/threshold.ngs"]
    lines += [f'echo "threshold_{index} = $&th_result{index}"' for index in range(4)]
    lines += [".endc"]
    return "\n".join(lines)


def stop_reason(failure, log):
    """Reason for a run that a staircase script ended with exit 3, or None for any other failure."""
    if "exited with 3" not in str(failure):
        return None
    for text, reason in STOPS:
        if text in log:
            return reason
    return None


def measure(folder, header, netlist, code_a, code_b, supply_mv):
    place = folder / f"supply_{supply_mv}"
    text = benches.deck(f"thresholds and decisions at {supply_mv} mV", header, netlist,
                        point_body(code_a, code_b), supply_conditions(supply_mv))
    point = Point(supply_mv)
    try:
        figures, _ = run(place, "point", text, TIMEOUT)
    except SimulationError as failure:
        log_path = place / "point.log"
        log = log_path.read_text() if log_path.is_file() else ""
        point.stop = stop_reason(failure, log)
        if point.stop is None:
            raise
        figures = parse_figures(log)

    supply = supply_mv / 1000
    slowest_a = slowest_b = 0.0
    for name, even, odd in SYMBOL_RUNS:
        decision_a, decision_b, misreads, ready = read_symbol_run(place / f"symbols_{name}.txt", supply, even, odd)
        slowest_a = None if decision_a is None or slowest_a is None else max(slowest_a, decision_a)
        slowest_b = None if decision_b is None or slowest_b is None else max(slowest_b, decision_b)
        point.misreads += misreads
        point.ready = ready
    point.decision_a, point.decision_b = slowest_a, slowest_b

    if not point.stop:
        names = [f"threshold_{index}" for index in range(4)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SimulationError(f"supply {supply_mv} mV: no figure for {', '.join(missing)}")
        point.thresholds = tuple(figures[name] for name in names)
    return point


def lowest_decoding(results, top=TRIM_SUPPLY_MV):
    """Lowest supply (mV) from which every supply measured up to top decodes, and the failing one below it."""
    level = below = None
    for supply in sorted(results, reverse=True):
        if supply > top:
            continue
        if results[supply].decodes:
            level = supply
        else:
            below = supply
            break
    if level is None:
        raise SimulationError(f"the front end does not decode at {top} mV")
    return level, below


def find_level(measure_at, start=START_MV, step=STEP_MV, floor=FLOOR_MV, top=TRIM_SUPPLY_MV,
               resolution=RESOLUTION_MV, failures=2):
    """Steps down from start until failures supplies in a row fail, then halves the last gap down to resolution."""
    results = {}

    def decodes(supply):
        if supply not in results:
            results[supply] = measure_at(supply)
        return results[supply].decodes

    decodes(top)
    supply = start
    if decodes(supply):
        failed = 0
        while failed < failures and supply - step >= floor:
            supply -= step
            failed = 0 if decodes(supply) else failed + 1
    else:
        while supply < top and not decodes(supply):
            supply += step

    while True:
        level, below = lowest_decoding(results, top)
        if below is None or level - below <= resolution:
            return level, below, results
        middle = below + resolution * round((level - below) / 2 / resolution)
        decodes(middle)


def pattern_errors(folder, header, netlist, code_a, code_b, supply_mv):
    """Errors in a short pattern, with READY as simulated and with READY held high in the replay."""
    sent = pattern.read(benches.PATTERN)[:PATTERN_SYMBOLS]
    periods = benches.WARMUP + len(sent) + 2
    inputs = " ".join(f"v({name})" for name in encoder.INPUTS)
    body = f"""{benches.line_sources(sent)}
.control
alterparam codea = {code_a}
alterparam codeb = {code_b}
reset
save {inputs}
tran 1n {(periods + 1) * PERIOD:g}
wrdata encoder_inputs.txt {inputs}
.endc"""
    place = folder / f"pattern_{supply_mv}"
    run(place, "pattern", benches.deck(f"pattern of {len(sent)} symbols at {supply_mv} mV", header, netlist,
                                       body, supply_conditions(supply_mv)), TIMEOUT)
    time, columns = encoder.read_inputs(place / "encoder_inputs.txt")
    supply = supply_mv / 1000
    instants = [(index + 1) * PERIOD + 60e-9 for index in range(periods)]
    counts = []
    for held in (False, True):
        if held:
            columns = columns.copy()
            columns[encoder.INPUTS.index("ready")] = supply
        received = encoder.trits(encoder.replay(time, columns, supply, place).sample(instants, PERIOD))
        counts.append(pattern.count_errors(sent, received, benches.LATENCY)[1])
    return len(sent), counts[0], counts[1]


def describe(point):
    def millivolts(value):
        return f"{1e3 * value:8.2f}"

    def nanoseconds(value):
        return "   never" if value is None else f"{1e9 * value:8.2f}"

    values = " ".join(millivolts(value) for value in point.thresholds) if point.thresholds else \
        "       -        -        -        -"
    ready = "-" if point.ready is None else f"{point.ready:.3f}"
    verdict = "decodes" if point.decodes else "fails: " + "; ".join(point.failures)
    return (f"{point.supply_mv / 1000:.3f} V  {values}  {nanoseconds(point.decision_a)} "
            f"{nanoseconds(point.decision_b)}  ready {ready}  {verdict}")


def millivolt_list(text):
    values = [int(field) for field in text.split(",")]
    if any(not FLOOR_MV <= value <= TRIM_SUPPLY_MV for value in values):
        raise argparse.ArgumentTypeError(f"supplies must lie within {FLOOR_MV} to {TRIM_SUPPLY_MV} mV")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m review.lowest_supply")
    parser.add_argument("--step", type=int, default=STEP_MV, help="coarse supply step (mV)")
    parser.add_argument("--failures", type=int, default=2, help="failing supplies in a row that end the coarse steps")
    parser.add_argument("--pattern", action="store_true", help="short pattern runs at the level and just below it")
    parser.add_argument("--supplies", type=millivolt_list, help="these supplies (mV) only, in place of the search")
    parser.add_argument("--pattern-at", type=millivolt_list, default=[], help="short pattern runs at these supplies (mV)")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_files()
        conditions = supply_conditions(TRIM_SUPPLY_MV)
        code_a, code_b = benches.trim(folder, header, netlist, conditions=conditions)
        print(f"code_a = {code_a}")
        print(f"code_b = {code_b}")

        def measure_at(supply):
            return measure(folder, header, netlist, code_a, code_b, supply)

        patterns = list(arguments.pattern_at)
        if arguments.supplies:
            results = {supply: measure_at(supply) for supply in arguments.supplies}
        else:
            level, below, results = find_level(measure_at, step=arguments.step, failures=arguments.failures)
            if arguments.pattern and below is not None:
                patterns += [level, below]

        print("supply   A via B  A via A  B via B  B via A (mV)  decision A, B (ns)  READY at end (V)")
        for supply in sorted(results, reverse=True):
            print(describe(results[supply]))
        if not arguments.supplies:
            print(f"lowest_supply_v = {level / 1000:.3f}")
            if below is not None:
                print(f"failing_supply_v = {below / 1000:.3f}")
        decided = [value for point in results.values() if point.decodes
                   for value in (point.decision_a, point.decision_b)]
        if decided:
            print(f"slowest_decision_decoding_ns = {1e9 * max(decided):.2f}")

        for supply in patterns:
            symbols, errors, errors_ready_held = pattern_errors(folder, header, netlist, code_a, code_b, supply)
            print(f"pattern_symbols_{supply} = {symbols}")
            print(f"pattern_errors_{supply} = {errors}")
            print(f"pattern_errors_ready_held_{supply} = {errors_ready_held}")
    except (SimulationError, ValueError) as failure:
        print(f"lowest_supply: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
