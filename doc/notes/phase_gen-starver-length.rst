Delay starver length at ss_cold
===============================

A single nfet_01v8 starver of W 0.42 um and L 20 um gave NaN at every node in the operating point at ss, 1.62 V and -40 C, while the same circuit converged at tt and ff. The model fails for this bin when the device sits at zero drain-source voltage, which is the idle state of a starver. Each starver is now two L 10 um devices in series, which converge at all three corners.

The figures come from the phase generator's testbench driving both sampling networks, on the schematic.
