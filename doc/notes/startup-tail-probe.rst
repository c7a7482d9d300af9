Start-up bench probe did not follow the tail finger
===================================================

After the comparator's tail fingers were widened from W 0.5 to W 2, the
start-up bench reported that the tail current never settled at tt and
ss_cold. Its probe mirrors one tail finger from the comparator's local diode
and compares it with a unit copy of VBN in the reference bias, so with the
old probe width it read a quarter of the reference and fell outside the
10 % band. The probe is now one finger of the revised tail (W 2, L 1), and
bias_startup reads 2.60 us at tt.

The same change of the VBT diode's finger width (24 fingers of W 4.73)
would have left the trim detector's sink at one old finger (W 1), which
carries about a fifth of a new finger's current at the same gate voltage, so
the detector would have read the trim current as short at its final level
and held READY low. The sink is now one finger of the diode at L 3.4, set
from the same constant. That case was found by reading the generator, not by
a run.

The figures come from the startup bench at tt and ss_cold (signoff sim), on
the schematic.
