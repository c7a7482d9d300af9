Long narrow slices above L = 8 um
=================================

Trim slices drawn as single nfet_01v8 devices of W = 0.42 um and L = 15 um fall into the model bin for L of 8 to 20 um, whose charge model drives a floating drain to several volts when the source is pulled down (5.2 V in a two-device test). Every slice device is kept below L = 8 um. The unit slice is now one W = 0.42 um, L = 7.9 um device, which stays in the 4 to 8 um bin and gives 28 nA at tt.

The figures come from the comparator's own testbenches on the schematic (signoff sim, tt unless a corner is named), biased by trim_bias.
