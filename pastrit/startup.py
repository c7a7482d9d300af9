"""Start-up figures from the waveforms that benches/startup.sp and benches/power_up.sp write."""

import bisect
import os
import pathlib
import sys

from pastrit import encoder, swaps
from pastrit.spice import SimulationError, read_columns

BAND = 0.05
REFERENCE_BAND = 0.1
WINDOWS = {
    "fast_ramp": (0.0, 1e-6, 10.9e-6),
    "power_down": (15e-6, 16e-6, 25.9e-6),
    "slow_ramp": (30e-6, 130e-6, 140e-6),
}
POWER_UP = (0.0, 2e-6, 5e-6)
READY_START = (1e-6, 30e-6)
PERIOD = 100e-9
CAPTURE = 20e-9


def value_at(time, values, instant):
    if not time or instant < time[0] or instant > time[-1]:
        raise SimulationError(f"no sample at {instant:.3e} s")
    index = bisect.bisect_left(time, instant)
    if time[index] == instant or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)


def settled_at(time, values, start, ramp_end, stop, reference):
    """Time from which a current stays within the band of its value at the window's end.

    The time is never earlier than ramp_end. A current that ends more than 10 %
    away from the conducting reference has not reached its level at all, and
    returns infinity."""
    if reference <= 0:
        raise SimulationError("the reference bias is not conducting")
    final = value_at(time, values, stop)
    if abs(final - reference) > REFERENCE_BAND * reference:
        return float("inf")
    entered = ramp_end
    low = bisect.bisect_left(time, start)
    high = bisect.bisect_right(time, stop)
    for index in range(low, high):
        if abs(values[index] - final) > BAND * final:
            following = time[index + 1] if index + 1 < len(time) else time[index]
            entered = max(entered, following)
    return entered


def first_high(time, values, level, start, stop):
    """First time a logic signal rises through level within the window, or infinity."""
    low = bisect.bisect_left(time, start)
    high = bisect.bisect_right(time, stop)
    for index in range(max(low, 1), high):
        if values[index - 1] < level <= values[index]:
            return time[index]
    return float("inf")


def trit_instants(start, stop):
    """Instants at which the registered trits are read, CAPTURE after each falling clock edge."""
    count = int((stop - start - CAPTURE) / PERIOD)
    instants = [start + index * PERIOD + CAPTURE for index in range(1, count + 1)]
    return [instant for instant in instants if instant < stop]


def early_trits(instants, invalid, settled):
    """Trits registered valid before the trim current settled.

    Only an INVALID that reads 1 flags a trit, so an unknown one counts as valid."""
    return sum(1 for instant, flag in zip(instants, invalid) if instant < settled and flag != "1")


def ramps(folder, supply):
    time, (tail, trim, tail_reference, trim_reference, ready) = read_columns(
        folder / "startup_bias.txt", 5)
    figures = {}
    early = 0
    for name, (start, ramp_end, stop) in WINDOWS.items():
        settled = max(settled_at(time, current, start, start, stop, value_at(time, reference, stop))
                      for current, reference in ((tail, tail_reference), (trim, trim_reference)))
        raised = first_high(time, ready, 0.5 * supply, start, stop)
        figures[f"settle_{name}_us"] = max(settled - ramp_end, 0) * 1e6
        figures[f"ready_{name}_us"] = (raised - ramp_end) * 1e6
        if raised < settled:
            early += 1
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in WINDOWS)
    figures["ready_before_settled"] = early
    return figures


def power_up(folder, supply):
    """Trits registered valid before the slice current settles in a clocked power-up.

    The slice current is settled once it stays within the band of its value at the
    end of the run, and only if it has reached at least half of the reference by
    then; until then every valid trit counts. The encoder is replayed on the
    inputs that the run saved."""
    time, (trim, trim_reference) = read_columns(folder / "power_up.txt", 2)
    start, ramp_end, stop = POWER_UP
    final = value_at(time, trim, stop)
    if final < 0.5 * value_at(time, trim_reference, stop):
        settled = float("inf")
    else:
        settled = settled_at(time, trim, start, ramp_end, stop, final)

    input_time, columns = encoder.read_inputs(folder / "encoder_inputs.txt")
    replayed = encoder.replay(input_time, columns, supply, folder)
    instants = trit_instants(start, stop)
    invalid = [flag for _, _, flag in replayed.sample(instants, PERIOD)]
    figures = {
        "early_trits": early_trits(instants, invalid, settled),
        "valid_trits": early_trits(instants, invalid, float("inf")),
    }

    # below the operating supply the select means nothing, so swaps count from the ramp's end
    figures.update(swaps.figures(folder / swaps.FILE, start=ramp_end))
    return figures


def ready(folder, supply):
    """READY after the supply ramp of the ready_start bench, and the detector nodes at its end.

    A die on which READY has not risen by the end of the run counts as missing."""
    time, (_, ready_level, trim, casc, slow, su, delay) = read_columns(
        folder / "ready_start.txt", 7)
    ramp_end, stop = READY_START
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the record ends before {stop * 1e6:g} us")
    raised = first_high(time, ready_level, 0.5 * supply, ramp_end, stop)
    figures = {
        "ready_us": (raised - ramp_end) * 1e6,
        "ready_missing": int(raised == float("inf")),
    }
    for name, values in (("trim", trim), ("casc", casc), ("slow", slow), ("su", su), ("td", delay)):
        figures[f"{name}_end_v"] = value_at(time, values, stop)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"ramps": ramps, "power_up": power_up, "ready": ready}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m pastrit.startup ramps|power_up|ready", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not supply > 0:
            raise SimulationError("SIGNOFF_VDD is not set")
        figures = benches[argv[0]](folder, supply)
    except (OSError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
