Slice current lower under the clock
===================================

In a clocked power-up of the whole front end at tt, the slice current read
through the slice gate node of comparator A (a unit slice under a cascode, its
gate through a 200 ns low-pass) settled at about 18.7 nA, against 28.9 nA for
the same probe on VBT of a bias that is not clocked. VBT itself held within
0.1 mV, and VBN rippled by about 15 mV peak to peak at the clock. The slice gate
node sits on its own capacitance between refreshes and is pulled down by the
slice drains after every decision, so the trim current that the comparators
see is about a third below the bias's own. The trim bias cannot correct this.
It belongs to the comparator's refresh of its slice gates.

The figures come from a 9 us clocked power-up of the whole front end at tt (codes 144 and 97), on the schematic.
