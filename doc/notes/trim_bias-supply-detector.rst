Supply detector
===============

The supply detector of the trim bias clears the ready delay and pulls READY
low while the supply is below its trip point. M74, a PMOS of W 5 um and L 0.5
um, has its source on VDD and its gate on SG, which carries the core current
i_n (M70, a copy of the mirror diode M3) into R4 to ground. M74 is compared at
SOK with two VBN units (M75, 2 i_n), so the supply reads good once VDD exceeds
SG plus the source-gate voltage of M74 at 2 i_n. R4 (3290 um) is of the core
resistor's type, so SG is proportional to absolute temperature and nearly free
of the resistor corner, and it offsets the fall of the source-gate voltage
with temperature. M74 runs in weak inversion with nothing in its source, so
its current follows the supply exponentially. The previous detector compared
a branch current through R4 itself, whose slope of 0.1 uA/V against the supply
left READY 0.29 us behind the trip on a fast fall.

SOK and UP drive a NAND whose output is SLOW, so SLOW also stays high while
the core is off and SG sits at ground. While SLOW is high, M90 adds M89 (about
0.2 i_n) to the sink, which raises the rising trip by 8 to 12 mV and pulls SOK
down as soon as SLOW starts to rise on a falling supply. C6 (9 by 9 um) holds
SG while the PMOS mirrors lose current on a falling supply, and is small
enough for SG to follow the core's start-up overshoot, which keeps the
detector low until the core has settled at the low-supply corners.

================  ============  =============  ==========  =============  ==========
Corner            Rising trip   Falling trip   Hysteresis  Falling delay  READY low
                  (V)           (V)            (mV)        (ns)           at (V)
================  ============  =============  ==========  =============  ==========
tt                1.560         1.550          10.6        81             1.509
ss_cold           1.580         1.571          9.0         81             1.530
ff_hot            1.569         1.558          11.6        75             1.520
ss_cold_rc_low    1.603         1.595          8.2         82             1.554
ff_hot_rc_high    1.541         1.528          12.3        72             1.492
================  ============  =============  ==========  =============  ==========

The trip points are read on SLOW at half the supply during ramps of 5 mV/us
up and down. A DC sweep does not serve, because its continuation lets the
positive feedback settle in either state and showed no hysteresis. The falling
delay runs from the supply crossing the falling trip to READY below half the
supply on a fall of 1.8 to 1.3 V in 1 us, with READY high and the bias settled
before the fall. The deck drives its own supply, so ss_cold_high_supply and
ff_hot_low_supply repeat the ss_cold and ff_hot figures. The rising trip
stays below 1.62 V at every corner, 17 mV below it at ss_cold_rc_low. The
resistor corner sets most of the spread (see the note on the resistor
corners).

The lowest static supply at which the front end still decodes is 1.43 V at
tt, 1.535 V at ss_cold and 1.325 V at ff_hot (note Lowest supply at which the
front end decodes), below the falling trip at every corner. At ss_cold, where
the margin is smallest, READY falls within 10 ns of the supply passing that
level on a fall of 0.5 V/us (note Supply dip through the whole front end).

While the supply is good the detector draws i_n in R4 and 2 i_n through M74,
about 0.54 uA at tt. It replaces the previous branch, its quarter-current
comparison and the bias-free hold pull-up (0.31 to 0.83 uA alone), and the
power bench at tt reads 41.4 uW against 42.0 uW before.

Start-up with this detector, from the start-up bench (times in microseconds
from the end of each ramp):

============================  =====  =======  ======
start-up bench                tt     ss_cold  ff_hot
============================  =====  =======  ======
settle_us                     3.43   4.16     2.77
ready_before_settled          0      0        0
READY after the 1 us ramp     6.63   none     4.27
READY after the power-down    6.13   none     4.09
============================  =====  =======  ======

At ss_cold READY does not rise within the bench's 9.9 us window after either
fast ramp. The supply is 1.62 V there, 40 mV above the rising trip, so the
detector releases only once SG is within that margin of its final value
(6.7 us after the ramp in a transient with C6 at 0.29 pF), and the ready
delay, charged by a quarter of the cold core current, adds about 6 us. On the 100 us ramp READY rises 3.65 us
after the ramp ends. This is later than the 8.2 us of the previous detector
and is left open.

The trip figures come from the detector_trip review deck of the trim bias
alone at the corners of the trim bias's crossed-corner review configuration,
run on the trim bias of commit 69ced0b (later commits rename devices and move
comments only), and the start-up figures from the start-up bench, all on the
schematic. The start-up bench of the clean-clone run of commit 902d93a gave
the same start-up figures.
