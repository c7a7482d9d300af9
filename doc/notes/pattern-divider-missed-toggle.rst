Missed divider toggles in the pattern transient
===============================================

With the divider built as the kit's flop, the pattern bench at tt registered no
network swap at a rising clock edge, but the select did not change at all after
some falling edges: 5 of 104 falling edges in the pattern transient (at 0.2,
5.6, 5.8, 7.7 and 9.0 us) had no swap, so the same network was compared in two
periods running. The trit errors stayed at 0, because the network that is not
swapped keeps its bottom plates on the lines and still follows the next symbol.

The pattern transient ran with a 1 ns time step. Across the divider's clock
edge, about 4 ns after the falling CLK edge and away from any source
breakpoint, the solver took steps of 0.4 to 0.5 ns, so the flop's clock fell,
the flop toggled and sel moved within one step, and the clock and sel then rang
by about 40 mV from point to point as the trapezoidal rule does on an
unresolved edge. At the missed edge near 0.2 us sel rose to 1.59 V while the
flop's clock was still high and fell back to 0.1 V one step later.

A transient of the same deck to 0.35 us, which repeats the miss near 0.2 us,
gave:

============================ ================= ================= =========
Setting                      Accepted points   Missed toggles    CPU (s)
============================ ================= ================= =========
1 ns step                    522               1 of 2            12.2
maximum step 0.5 ns          815               0                 13.8
maximum step 0.2 ns          1816              0                 27.4
maximum step 0.1 ns          3553              0                 42.6
trtol 1                      1214              0                 24.8
Gear integration             643               1 of 2            14.3
============================ ================= ================= =========

The pattern transient now runs at 0.5 ns, as the staircases do. Its bench at tt
took 433 CPU seconds against 430 at 1 ns, and one falling edge of 104 (5.6 us)
still had no swap. With trtol 1 as well, the same transient up to 5.75 us had a
swap at each of its 56 falling edges and took 521 CPU seconds, about three
times the 0.5 ns run. Neither trtol 1 nor a 0.1 ns maximum step is set in the
decks yet, because either would roughly triple the CPU time of every
whole-circuit bench. The staircase transients (0.5 ns) swapped once at every
falling edge in the runs made so far (24 edges in the offset bench, 28 in the
trim search, at tt).

The figures come from the pattern bench and from single runs of its deck,
schematic with extracted comparators, at tt.
