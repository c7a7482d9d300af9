Cascode bias slow behind the comparators' decoupling
====================================================

With the start-up fixed, VBC still took about 30 us to reach its level after a
1 us ramp at tt. Each comparator holds its cascode gates with about 2 pF of MOS
decoupling, and the VBC branch charges both from 100 nA. Until VBC is up the
slice units sit in triode and deliver less than their current. VBC now has its
own start-up drive, a PMOS that a detector on the VBC stack's current turns on
until the stack carries about half of its final current, and READY is held
until then.

The figures come from a 30 us ramp of trim_bias with both comparators as its load at tt, on the schematic.
