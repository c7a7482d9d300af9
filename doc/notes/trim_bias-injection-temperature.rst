Injected threshold still falling with temperature
=================================================

The trim_curve review run at tt gives the injected part of the threshold (the
threshold at a code less the mid-code threshold) against its 27 C value as
1.08 to 1.10 at -40 C and 0.90 to 0.92 at 125 C at codes 64 and 192, and 1.13
to 1.15 and 0.88 to 0.90 at codes 0 and 255, on both comparators. The limit is
3 %. The bias's own share is nearly flat: a unit slice under a cascode on VBC,
divided by the tail's unit current and multiplied by the absolute temperature,
is 0.96 at -40 C and 1.00 at 125 C against 27 C, which would make the
threshold rise slightly when cold, not 10 % or more. The rest follows the
comparator's integration, whose tail burst at the clock edge does not carry
the slice current, and it is not fixed by a change of the PTAT and CTAT
shares. The shares were left as they were until the comparator's continuous
tail is in place.

The figures come from the trim_curve review run at tt at -40, 27 and 125 C, and from an operating-point sweep of trim_bias alone at tt, on the schematic.
