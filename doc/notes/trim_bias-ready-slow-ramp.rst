READY during a slow supply ramp
===============================

On the 100 us ramp READY rises while the supply is still low: at about 0.8 V at
ss_cold, 1.1 V at ff_hot and 1.3 V at tt, before the tail and slice currents are
within 5 % of their final values. The detectors compare each bias current with
copies of its own sources, which lack headroom in the same way at a low supply,
and the weak pull-up of the start-up node cannot hold it high below about one
threshold voltage, so nothing in the ready path knows the supply is too low.
This is not fixed. READY needs a condition on the supply itself, or a detector
that compares the slice current with a source that is not limited by headroom.
The start-up bench prints the count as ready_before_settled (1 at every corner,
from this ramp).

The figures come from the start-up bench at the three corners, on the schematic.
