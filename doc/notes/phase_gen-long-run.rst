Phase generator over 2,000 periods
==================================

The phase generator with the kit's flop as its divider ran alone for 2,000
clock periods, driving both sampling networks, with the comparators' input and
clock gates as capacitors on the buses and on CLKC. The run takes 1,000 periods
with a 0.5 ns time step and then 1,000 with a 1 ns step, the settings of the
staircase and pattern transients, and the swap counter of the whole-circuit
benches reads the network select against CLK over both.

========================= ================== =================== ============
Corner                    Swaps at rising    Swaps at falling    CPU (min)
                          edges              edges
========================= ================== =================== ============
tt                        0                  2,000 of 2,000      40.2
ss_cold                   not run
ff_hot                    not run
ss_cold_high_supply       not run
ff_hot_low_supply         not run
ss_cold_rc_low            not run
ff_hot_rc_high            not run
========================= ================== =================== ============

Each corner takes about 40 CPU minutes, of which about 25 go to the 0.5 ns
half, so the other six corners were not run yet. A first attempt with 2,000
periods at each step had not finished its 0.5 ns half after 27 CPU minutes.

The generator alone does not show the missed toggles of the whole-circuit
pattern transient (note Missed divider toggles in the pattern transient), so a
clean long run does not clear a time step for the whole-circuit decks. The same
transient with the old transmission-gate divider was not completed.

The figures come from the phase_gen_long review bench at tt, schematic.
