Input noise with the slower integration
=======================================

With the tail cut to 10 fingers (1.9 uA at tt) and 1.5 um drain capacitors, the input noise at ff_hot and 125 C was 1.557 mV against the specification's 1.5 mV. The integrating comparator's input-referred noise falls with its drain capacitance and hardly depends on its current, because the pair's gm and the shot noise of the pair and slices scale together. Both were raised instead: 11 tail fingers with the slices scaled to match, and 2 um drain capacitors, which hold the decision near 13 ns at tt and bring the noise to 1.40 mV.

The figures come from the noise bench at ff_hot (signoff sim) and a 500 ns front-end transient at tt, both on the schematic.
