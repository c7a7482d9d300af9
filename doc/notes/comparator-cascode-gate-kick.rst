Drain swing on the cascode gate
===============================

The input-pair drains swing under the trim cascodes, and their gate to drain and gate to source capacitance moved VBC down by 130 mV within the first 3 ns of integration and up by 90 mV in reset. The summing nodes followed VBC, so the cascodes delivered the slice current less the discharge of the summing node capacitance, which cut the trim gain to about 0.6 and left a step of about 7 codes at the major carry. A 240 um2 MOS capacitor on VBC inside the cell holds it within 3 mV.

The figures come from the comparator's own testbenches on the schematic (signoff sim, tt unless a corner is named), biased by trim_bias.
