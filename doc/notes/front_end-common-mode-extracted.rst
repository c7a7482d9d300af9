Common-mode shift over its limit on the extracted comparators
=============================================================

With the drawn comparators, the common_mode bench at ss_cold gives 3.25 mV
against the 3 mV limit (1.25 mV at tt and 1.88 mV at ff_hot). At a +200 mV
line shift comparator A, trimmed to +28.5 mV, moves by -3.25 mV and comparator
B, trimmed to -28.5 mV, by +2.75 mV, so both thresholds move toward mid-code
and the injected part of the trim shrinks by about a tenth at the higher
common mode. The sampling gains agree within 0.04 % and the buses settle onto
the tops within 0.07 mV, so the sampling networks are not the cause. The same
bench on the schematic gave 2.48 mV before the top reset and cascode bias
changes and 2.72 mV after them, so the layout adds about 0.5 mV to a movement
that the schematic already has.

The cause within the comparator is not isolated. A tail current that rises
with its drain voltage as the common mode rises would shrink the injection in
this way, so a longer tail source is the first thing to try. It is not fixed,
and the row is open.

The figures come from the common_mode bench in the clean-clone run of commit
4b75c4d (extracted comparators) and from ``signoff sim`` of the same bench at
ss_cold on the schematic.
