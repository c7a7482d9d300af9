Delay cells got faster with longer starvers
===========================================

Doubling the starver lengths shortened the delay cells instead of lengthening them. The node between a starver and its switch holds the starver's channel charge while the switch is off, and that charge is dumped onto the slow node when the switch closes, so a longer starver gives a larger initial step. The starvers were kept at 2 x L 10 um (NMOS) and L 5 um (PMOS), and the required gaps were reached with two cells a step.

The figures come from the phase generator's testbench driving both sampling networks, on the schematic.
