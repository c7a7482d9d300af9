Supply detector
===============

The supply detector of the trim bias clears the ready delay and pulls READY
low while the supply is below its trip point and above the supply at which
its reference mirror turns off (datasheet, READY paragraph). M74, a PMOS of
W 5 um and L 0.5 um, has its source on VDD and its gate on SG, which carries the core current
i_n into R4 to ground. M74 is compared at SOK with two VBN units (M75, 2 i_n),
so the supply reads good once VDD exceeds SG plus the source-gate voltage of
M74 at 2 i_n. R4 (3110 um) is of the core resistor's type, so SG is
proportional to absolute temperature and nearly free of the resistor corner,
and it offsets the fall of the source-gate voltage with temperature. M74 runs
in weak inversion with nothing in its source, so its current follows the
supply exponentially. The previous detector compared a branch current through
R4 itself, whose slope of 0.1 uA/V against the supply left READY 0.29 us
behind the trip on a fast fall.

SG's current comes from a replica of the core's M2 branch (M71 and R5) through
a long PMOS mirror (M72 and M73), so the mismatch of the core's mirror diode
reaches the trip only through the core current (note Supply detector trip
over mismatch). M76 holds the mirror on while the core is off, so SG starts
at the supply after power-up.

SOK and UP drive a NAND whose output is SLOW, so SLOW also stays high while
the core is off. While SLOW is high, M90 adds M89 (about 0.2 i_n) to the
sink, which raises the rising trip by 8 to 12 mV and pulls SOK down as soon as
SLOW starts to rise on a falling supply. C6 (9 by 9 um) holds SG while the
supply falls, and is small enough for SG to follow the core's start-up
overshoot, which keeps the detector low until the core has settled at the
low-supply corners.

================  ============  =============  ==========  =============  ==========
Corner            Rising trip   Falling trip   Hysteresis  Falling delay  READY low
                  (V)           (V)            (mV)        (ns)           at (V)
================  ============  =============  ==========  =============  ==========
tt                1.521         1.511          10.6        87             1.467
ss_cold           1.548         1.539          9.1         53             1.512
ff_hot            1.518         1.507          11.5        114            1.450
ss_cold_rc_low    1.571         1.562          8.2         53             1.536
ff_hot_rc_high    1.490         1.478          12.3        109            1.423
================  ============  =============  ==========  =============  ==========

The trip points are read on SLOW at half the supply during ramps of 5 mV/us
up and down. A DC sweep does not serve, because its continuation lets the
positive feedback settle in either state and showed no hysteresis. The falling
delay runs from the supply crossing the falling trip to READY below half the
supply on a fall of 1.8 to 1.3 V in 1 us, with READY high and the bias settled
before the fall. The resistor corner sets most of the spread between corners
(note Supply detector trip over the resistor corners), and mismatch adds a
sigma of about 16 mV (Figures over mismatch, and the detector_trip row).

While the supply is good the detector draws i_n in the replica, i_n in R4
and 2 i_n through M74, about 0.8 uA at tt.

Start-up with this detector, from the start-up bench (times in microseconds
from the end of each ramp):

============================  =====  =======  ======
start-up bench                tt     ss_cold  ff_hot
============================  =====  =======  ======
settle_us                     3.39   4.28     2.78
ready_before_settled          0      0        0
READY after the 1 us ramp     6.49   none     4.31
READY after the power-down    6.44   none     4.28
============================  =====  =======  ======

At ss_cold READY does not rise within the bench's 9.9 us window after either
fast ramp. The detector releases about 4.5 us after the ramp, once SG has
come down from the core's start-up overshoot, and the ready delay, charged by
a quarter of the cold core current, adds about 6 us. On the 100 us ramp READY
rises 1.65 us after the ramp ends.

The trip and falling figures come from the detector_trip review deck of the
trim bias alone at the corners of the trim bias's crossed-corner review
configuration, and the start-up figures from the start-up bench, all
``signoff sim`` on the schematic of the trim bias with the replica and R4 at
3110 um.
