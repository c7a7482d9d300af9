READY during a slow supply ramp
===============================

On the 100 us ramp READY rose while the supply was still low: at about 0.8 V at
ss_cold, 1.1 V at ff_hot and 1.3 V at tt, before the tail and slice currents
were within 5 % of their final values. The detectors compare each bias current
with copies of its own sources, which lack headroom in the same way at a low
supply, and the weak pull-up of the start-up node cannot hold it high below
about one threshold voltage, so nothing in the ready path knew the supply was
too low. At ss_cold the 3 us power-down before the ramp also left VBN charged,
which held the start-up node low with the core off, and the delay capacitor
kept a junction drop, so READY followed the supply up to 0.8 V.
The start-up bench counted it as ready_before_settled, 1 at every corner.

On the ramp the bias currents keep rising with the supply, by 1.1 to 1.8 %
per 100 mV, so they reach 95 % of their final values only at about 1.34 V at
ss_cold, 1.44 V at tt and 1.50 V at ff_hot. A supply detector was added to the
ready path. A PMOS diode (M72) and a resistor of the core's type (R4) feed a
sink of twice the core current, and the detector reads the supply good once
this branch carries the core current. The trip point is a Vgs plus the drop of
the core current on R4, which is PTAT and independent of the resistor corner,
so it offsets the fall of the Vgs with temperature. The trip is 1.51 V at tt,
1.52 V at ss_cold and 1.53 V at ff_hot (DC sweep of trim_bias alone). Below it
the detector clears the ready delay and holds READY low, and READY falls when
the supply drops through it. The ready delay then adds 3 to 6.5 us, which puts
READY at 1.59 to 1.60 V on the ramp at tt and ff_hot, and 0.55 us after the
ramp at ss_cold. A current that needs no bias holds the detector at "low" while
the core is off (see the note on the detector's hold current).

The detector also waits out the core's start-up overshoot, which kept READY
until 9.3 us after the 1 us ramp at ss_cold. The delay capacitor C4 was
reduced from 12 by 12 um to 11 by 11 um, which gives 8.2 us there and still
leaves READY 1.5 us after the currents have settled at ff_hot.

============================  =====  =======  ======
start-up bench                tt     ss_cold  ff_hot
============================  =====  =======  ======
ready_before_settled          0      0        0
settle_us                     2.63   3.09     2.11
READY after the 1 us ramp     5.43   8.19     3.61
READY after the power-down    5.33   8.13     3.62
READY after the 100 us ramp   -11.4  0.55     -19.7
============================  =====  =======  ======

Times are in microseconds from the end of each ramp. The figures come from the
start-up bench at the three corners, on the schematic.

The detector and hold devices that this note describes were later replaced by
the detector of the note Supply detector, which has no bias-free hold.
