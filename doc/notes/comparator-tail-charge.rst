Tail channel charge at the clock edge
=====================================

A tail source of 27 unit fingers (W = 27 um, L = 4 um) holds about 100 fC of channel charge, far more than the integrating drains. Gated at its source, it pulled the tail node up to 1.7 V at the clock edge and kept the pair off for about 10 ns; gated at its drain, it dumped the drains in half a nanosecond. The tail is now a set of small L = 1 um fingers mirrored from one VBN unit through a local PMOS mirror, with a MOS decoupling capacitor on its gate. Its clock switch sits above it; a later try with the switch below is described in the note on the kickback offset.

The figures come from the comparator's own testbenches on the schematic (signoff sim, tt unless a corner is named), biased by trim_bias.
