Cascode bias falling at high temperature
========================================

The first VBC stack used a wide bottom diode (W 16, L 1) in weak inversion. Its
gate voltage falls faster with temperature than a cascode's, so the source of
a W 2, L 0.5 cascode at 3 uA dropped to 0.175 V at ff_hot and 125 C. A denser
bottom diode (W 2, L 1) and a wider top diode keep that source at 0.25 V or more
at every corner, at the cost of a VBC of up to 1.26 V when cold.

The figures come from the bias's own DC testbench on the schematic.
