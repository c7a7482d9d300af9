Phase generator divider racing at the rising edge
=================================================

The divide-by-two that selects the network was a transmission-gate
master-slave flop. Its clock ck was made from ck_n by one inverter, and ck_n
also drives the CLKC driver, so at each clock edge both transmission gates
conducted for about an inverter delay. In a 200-symbol whole-front-end
transient at tt the slave node fell from 1.8 V to 0.16 V within one solver
step of about 330 ps across a rising edge while its input stayed high. The flop
then toggled on the wrong edge, the network being preset joined the buses
during a comparison, and 2 of 200 trits were wrong.

The divider is now a master latch and a slave latch on non-overlapping phases.
Two NOR gates cross-coupled through one delay cell each make the phases from
ck: the master is open while ck is high, the slave while it is low, and each
opens only after the other's phase has been low for one delay cell (0.9 to 1 ns
at tt). Each latch is a transmission gate into a storage node, a gate and a
clocked keeper, as before, with an NMOS of 1 by 1 um (about 9 fF) on the
storage node against the switches' feedthrough. The slave's switch is driven
by a second NAND on the master's storage node, so the charge that the slave
shares as it opens cannot reach the master's keeper (note Divider master
flipped by the opening slave). The master takes a2, the select
three delay cells on, so its input stays put for about 3 ns after the toggle.
The master's NAND is set and the slave's NOR is cleared by reset, so sel is
high in reset and stays high when reset is released with the clock low, and
network A is compared first.

The kit's falling-edge flop with reset (sky130_fd_sc_hd__dfrtn_1) was tried
first and not kept, because its state did not survive the whole-circuit time
steps (note Missed divider toggles in the pattern transient).

The select now moves 1.0 to 1.4 ns after ck at tt, against 0.02 to 0.3 ns with
the old flop, so every phase edge after the falling clock edge comes later by
the same amount, and every edge keeps its order:

========= ====================== ======================= ================
Corner    Largest edge movement  Edge                    CLKC fall
========= ====================== ======================= ================
tt        1.38 ns later          PT_A                    unchanged
ss_cold   2.90 ns later          PT_A                    unchanged
ff_hot    1.10 ns later          PT_A                    unchanged
========= ====================== ======================= ================

At ss_cold the last edge, TRK_A closing, comes 41.8 ns after the falling clock
edge, 8.2 ns ahead of the rising edge, against 11.1 ns before. The window from
the tops' release to the sample shortens by the same amount.

The edges come from the phase_edges review bench (phase generator alone on
both sampling networks, schematic) before and after the change.
