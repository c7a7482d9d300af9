"""Phase margin from the loop gain that benches/stability.sp writes."""

import math
import os
import pathlib
import sys

from pastrit.spice import SimulationError, read_columns


def phase_margin(frequency, gain, phase):
    """Phase margin in degrees at the first fall of the loop gain through unity."""
    if len(frequency) < 2 or not (len(frequency) == len(gain) == len(phase)):
        raise SimulationError("loop gain has too few points")
    if gain[0] <= 1:
        raise SimulationError(f"loop gain {gain[0]:.3g} at the lowest frequency is below unity")
    for index in range(1, len(frequency)):
        if gain[index] <= 1 < gain[index - 1]:
            share = math.log(gain[index - 1]) / (math.log(gain[index - 1]) - math.log(gain[index]))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            origin = phase[0] - 360 * round(phase[0] / 360)
            return 180 + crossing - (phase[0] - origin), frequency[index - 1] * (
                frequency[index] / frequency[index - 1]) ** share
    raise SimulationError("loop gain never falls through unity")


def main(argv=None):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, (gain, phase) = read_columns(folder / "stability.txt", 2)
        margin, crossing = phase_margin(frequency, gain, phase)
    except (OSError, SimulationError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"unity_gain_khz = {crossing / 1e3:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
