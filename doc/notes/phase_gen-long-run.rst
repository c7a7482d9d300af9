Phase generator over 2,000 periods
==================================

The phase generator with its divider on non-overlapping phases ran alone for
2,000 clock periods at a 1 ns time step, driving both sampling networks, with
the comparators' input and clock gates as capacitors on the buses and on
CLKC. The swap counter of the whole-circuit benches reads the network select
against CLK over the whole run.
The CPU minutes were read from the process list near the end of the runs.

=================================== ============== ================ ============
Corner                              Rising         Falling edges    CPU minutes
=================================== ============== ================ ============
tt                                  0              2,000 of 2,000   about 40
ss_cold                             0              2,000 of 2,000   about 40
ff_hot                              0              2,000 of 2,000   about 40
ss, 1.98 V, -40 C, R and C high     0              2,000 of 2,000   about 40
ff, 1.62 V, 125 C, R and C low      0              2,000 of 2,000   about 40
ss, 1.62 V, -40 C, R and C low      0              2,000 of 2,000   about 40
ff, 1.98 V, 125 C, R and C high     0              2,000 of 2,000   about 40
=================================== ============== ================ ============

The 1 ns step is the one at which the kit's flop missed toggles in the
pattern transient; the pattern and staircase transients run at 0.5 ns. The
generator alone did not show those misses even with the kit's flop (1,000
periods at each step at tt, an earlier run), so a clean long run does not by
itself clear a time step for the whole-circuit decks, which count their own
swaps. An earlier attempt at these runs, 1,000 periods at 0.5 ns and 1,000 at
1 ns, was stopped by its 60-minute limit while it shared the machine with the
clean-clone run.

The figures come from the phase_gen_long review bench of commit 83fcd7f (the divider of commit 902d93a),
schematic.
