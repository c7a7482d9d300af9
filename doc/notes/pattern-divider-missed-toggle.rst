Missed divider toggles in the pattern transient
===============================================

With the divider built as the kit's falling-edge flop
(sky130_fd_sc_hd__dfrtn_1, D from sel), the pattern bench at tt registered no
network swap at a rising clock edge, but the select did not change at all after
some falling edges: 5 of 104 falling edges in the pattern transient had no
swap, so the same network was compared in two periods running. The trit errors
stayed at 0, because the network that is not swapped keeps its bottom plates on
the lines and still follows the next symbol.

Across the flop's clock edge, about 4 ns after the falling CLK edge and away
from any source breakpoint, the solver took steps of 0.4 to 0.6 ns. The flop's
clock fell, the flop toggled and its output moved within one step, and the
nodes then rang from point to point as the trapezoidal rule does on an
unresolved edge. The kit's cells carry no junction areas, so their inner nodes
hold a few femtofarads, less charge than the truncation-error check
(chgtol, 10 fC) looks at, and nothing forces a shorter step there. At a missed
edge the output rose to 1.59 V while the flop's clock was still high and fell
back one step later. The same happened with D taken from a2 instead of sel,
and with the kit's latch (sky130_fd_sc_hd__dlrtp_1) as master and slave on
non-overlapping phases, where the master's output flipped as its gate closed
in one step with its input steady. With xmu 0.4, which damps the trapezoidal
ringing, the kit's flop swapped the networks at a rising clock edge instead.

The pattern bench's transient (the deck with its trim words 159 and 95, run to
10.3 us, 102 falling edges) was run at tt with each divider and solver
setting. The time points measure the cost, because the runs shared the machine
and their seconds vary with its load.

==================================  ==========  =========  ========  ===========
Divider, setting                    Time step   Rising     Missed    Time points
                                                swaps      toggles
==================================  ==========  =========  ========  ===========
kit flop, D from sel                1 ns        0          5 of 104  (bench)
kit flop, D from sel                0.5 ns      0          1 of 104  (bench)
kit flop, D from sel, xmu 0.4       1 ns        0          1         16,652
kit flop, D from a2                 1 ns        0          1         16,251
kit flop, D from a2                 0.5 ns      0          0         23,968
kit flop, D from a2, xmu 0.4        1 ns        1          0         16,562
kit flop, D from a2, chgtol 1 fC    1 ns        0          0         25,507
kit flop, D from a2, chgtol 0.1 fC  1 ns        0          0         37,413
kit flop, D from a2, chgtol 1 fC    0.5 ns      0          0         33,019
kit latches, non-overlapping        1 ns        0          1         16,565
kit latches, non-overlapping        0.5 ns      0          0         24,108
kit latches, non-overlapping, xmu   1 ns        0          0         16,918
transistor latches, non-overlapping 1 ns        0          0         16,587
transistor latches, non-overlapping 0.5 ns      0          0         24,176
the same, separate master output    1 ns        0          0         16,568
the same, separate master output    0.5 ns      0          0         24,150
==================================  ==========  =========  ========  ===========

A shorter step or a tighter charge tolerance cleared the misses but costs 1.5
to 2.3 times the time points in every whole-circuit bench, against a CPU budget
that is already exceeded. The divider is therefore built from the project's
own transistors, master and slave on non-overlapping phases with about 9 fF on
each storage node and a separate master output to the slave (notes Phase
generator divider racing at the rising edge, and Divider master flipped by the
opening slave). It toggled at every falling edge at both time steps with no
more time points than the kit's flop, so no maximum step or tolerance is set
for the divider. The
pattern transient runs at 0.5 ns, as the staircases do, which cost 433 CPU
seconds against 430 at 1 ns with the kit's flop. The whole-circuit benches
print the swaps at falling edges and the falling edges without exactly one swap
(falling_edges_wrong), and their rows fail on a swap at a rising edge.

The figures come from the pattern bench and from single runs of its deck at
tt, schematic with extracted comparators.
