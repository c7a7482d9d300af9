"""trit_encoder replayed in Icarus on the encoder inputs that a transient saved.

The encoder's outputs load nothing in the front end, so its logic runs after
the transient. Any event-driven instance in the deck would multiply the
transient's time points.
"""

import bisect
import subprocess

import numpy as np

from pastrit.spice import ROOT, SimulationError, read_columns

INPUTS = ("clk", "rstb", "qa", "qa_n", "qb", "qb_n", "deca", "decb", "ready")
OUTPUTS = ("trit_pos", "trit_neg", "invalid")
DELAY = 50e-12
PROGRAM = ROOT / "build" / "rtl" / "trit_encoder_replay.vvp"
LEVELS = "01xz"


class Replay:
    """Registered outputs of one replay as events, and the falling clock edges that drove it."""

    def __init__(self, times, states, clock_falls):
        self.times = list(times)
        self.states = list(states)
        self.clock_falls = list(clock_falls)

    def sample(self, instants, period):
        """Output levels (each one of 0, 1, x, z) at each instant.

        An instant with no falling clock edge in the period before it fails,
        because the registers were not clocked and their level means nothing."""
        samples = []
        for instant in instants:
            edge = bisect.bisect_right(self.clock_falls, instant) - 1
            if edge < 0 or instant - self.clock_falls[edge] > period:
                raise SimulationError(f"no falling clock edge in the period before {instant:.4e} s")
            index = bisect.bisect_right(self.times, instant) - 1
            samples.append(self.states[index] if index >= 0 else ("x",) * len(OUTPUTS))
        return samples


def crossings(time, values, level, delay=DELAY):
    """Logic events of one input: its level at the first sample, then each crossing of level, delayed.

    A sample above level reads 1, at or below it 0. The crossing time is
    interpolated between the two samples that straddle it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    high = values > level
    events = [(float(time[0]), int(high[0]))]
    for index in np.flatnonzero(high[1:] != high[:-1]) + 1:
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        events.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) + delay), int(high[index])))
    return events


def read_inputs(path):
    """Time and the nine encoder inputs from a wrdata file, checked for gaps and order."""
    time, columns = read_columns(path, len(INPUTS))
    time = np.asarray(time, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))):
        raise SimulationError(f"{path}: a sample is not a finite number")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time does not run forward")
    return time, columns


def stimulus(time, columns, level):
    """Events of every input in time order, as (time in ps, input, level)."""
    events = []
    for index, values in enumerate(columns):
        events += [(round(at * 1e12), index, bit) for at, bit in crossings(time, values, level)]
    return sorted(events, key=lambda event: event[:2])


def read_outputs(path):
    times, states = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1 + len(OUTPUTS) or not fields[0].isdigit() \
                    or any(field not in LEVELS for field in fields[1:]):
                raise SimulationError(f"{path}:{number}: not an output line")
            at = int(fields[0]) * 1e-12
            if times and at < times[-1]:
                raise SimulationError(f"{path}:{number}: time runs backwards")
            times.append(at)
            states.append(tuple(fields[1:]))
    return times, states


def replay(time, columns, supply, folder, program=PROGRAM):
    """Runs trit_encoder on the saved inputs and returns its registered outputs."""
    if not program.is_file():
        raise SimulationError(f"missing {program}: run make first")
    events = stimulus(time, columns, supply / 2)
    stimulus_path = folder / "encoder_stimulus.txt"
    outputs_path = folder / "encoder_outputs.txt"
    stimulus_path.write_text("".join(f"{at} {index} {bit}\n" for at, index, bit in events))
    outputs_path.unlink(missing_ok=True)

    done = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus_path}",
                           f"+outputs={outputs_path}"], capture_output=True, text=True, timeout=600)
    (folder / "encoder_replay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or f"replayed {len(events)} events" not in done.stdout:
        raise SimulationError(f"encoder replay failed, see {folder / 'encoder_replay.log'}")

    times, states = read_outputs(outputs_path)
    clock_falls = [at for at, bit in crossings(time, columns[INPUTS.index("clk")], supply / 2)[1:]
                   if bit == 0]
    return Replay(times, states, clock_falls)


def trits(samples):
    """Trit of each sample of the outputs; None where it is flagged, both-high or unknown."""
    received = []
    for positive, negative, invalid in samples:
        if any(level not in "01" for level in (positive, negative, invalid)):
            received.append(None)
        elif invalid == "1" or positive == negative == "1":
            received.append(None)
        else:
            received.append(1 if positive == "1" else -1 if negative == "1" else 0)
    return received
