Trim slices gated by the clock
==============================

With the slices switched on by CLKC at their common source, the summing nodes (a few hundred femtofarads of slice junctions at 1 to 2 uA) had to slew before the cascodes conducted, so the trim current reached the drains after the pair had finished integrating (full range +-3.6 mV at tt, not monotonic, no effect at ss_cold). The slices now run continuously with their sources on VSS, and during reset their current flows through the drain precharge devices, so the full difference current is present from the first instant of integration. The cost is 255 Iu during the reset half of each period.

The figures come from the comparator's own testbenches on the schematic (signoff sim, tt unless a corner is named), biased by trim_bias.
