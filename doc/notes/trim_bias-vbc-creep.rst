Cascode bias creeping under the clock
=====================================

Started from its operating point with the clock running, the whole front end
at tt holds VBT within 0.02 mV and VBN without drift (it ripples by 15 mV peak
to peak within each period), and the comparators' tail mirror gate settles by
1.2 mV over the first 1.5 us. VBC, sampled at the same phase of the clock,
rises by about 2 mV over 3.5 us and is still rising. The cascode gates are
kicked by the slice drains after every decision, and VBC is held only by two
diodes at 100 nA against about 4 pF of decoupling, so the kicks pump it
slowly. This is not fixed. A lower impedance on VBC (more current in its stack,
or a follower) is needed, and the threshold benches still take their
thresholds after a warm-up.

The figures come from a 4 us transient of the whole front end from its operating point at tt (codes 144 and 97), on the schematic.
