Cascode bias creeping under the clock
=====================================

Started from its operating point with the clock running, the whole front end
at tt held VBT within 0.02 mV and VBN without drift (it rippled by 15 mV peak
to peak within each period), and the comparators' tail mirror gate settled by
1.2 mV over the first 1.5 us. VBC, sampled at the same phase of the clock,
rose by about 2 mV over 3.5 us and was still rising. The cascode gates are
kicked by the slice drains after every decision, and VBC was held only by two
diodes at half of i_n against about 4 pF of decoupling in the comparators, so
the kicks pumped it with a time constant of several microseconds. Those
figures came from a 4 us transient of the whole front end from its operating
point at tt (codes 144 and 97), on the schematic, before the comparator
revision.

The VBC stack now carries four times i_n, with eight fingers in each of its
devices at the former current density, so VBC keeps its level and its
start-up detector keeps its ratio. The bias_probe review run (schematic,
+-28.5 mV words, 20 quiet periods read 1 ns before each rising clock edge)
gives:

======== ============ ================== ========================
Corner   VBC at start VBC drift,         VBN and VBT drift,
         (mV)         periods 10 to 19   periods 10 to 19
======== ============ ================== ========================
tt       -1.65        0.015 mV a period  below 0.001 mV a period
ss_cold  -1.74        0.021 mV a period  below 0.001 mV a period
======== ============ ================== ========================

VBC settles from its operating point with a time constant of about 0.45 us,
so it is within 0.05 mV of its clocked level after 1.5 us. Its clocked level
is still 1.7 mV above the operating point, because the drain kicks still add
net charge in every period, but the stack now holds that to a fixed offset
rather than a slow climb.

Within one period VBC ripples by 6.4 mV peak to peak at tt and 6.8 mV at
ss_cold with the drain kicks, VBT by 0.37 and 0.24 mV, and VBN by 0.002 and
0.003 mV, so the VBN ripple seen before the comparator revision is gone.
