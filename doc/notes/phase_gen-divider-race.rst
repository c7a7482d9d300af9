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

The divider is now the kit's falling-edge flop with an active-low reset
(sky130_fd_sc_hd__dfrtn_1). It is clocked by ck, as the old slave was, reset
by the buffered RSTB, and fed back through one inverter (D = sel, sel = not Q),
so sel is high in reset and network A is compared first. The cell makes both
of its clock phases inside itself from one lightly loaded input, so their
overlap no longer depends on ck_n and the CLKC driver that it carries.

The phase edges after each falling clock edge moved by at most 0.21 ns, and
every edge kept its order:

========= ====================== ================
Corner    Largest edge movement  Edge
========= ====================== ================
tt        0.17 ns later          MUX_B
ss_cold   0.21 ns later          MUX_A
ff_hot    0.16 ns later          TRK_A
========= ====================== ================

The power bench at tt reads 42.12 uW with the new divider, against the
42.0 uW recorded for the revised circuit.

The edges come from the phase_edges review bench (phase generator alone on
both sampling networks, schematic). The power figure comes from the power bench
at tt, schematic with extracted comparators.
