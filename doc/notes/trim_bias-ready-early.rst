READY ahead of the settled currents
===================================

With a ready delay of about 1.5 us, READY rose 2.5 us after a 1 us ramp at tt
while the trim current was still more than 5 % above its final value, which it
reached 3.3 us after the ramp. The core overshoots when the start-up injects
(the tail and slice currents reach about 2.4 times their final values), and the
trim detector only asks whether the current is short, so it clears the delay
during the overshoot. The delay capacitor was made three times larger, which
puts READY 4 to 8 us after a fast ramp and after the currents at every corner.

A second fault showed after a 3 us power-down: READY followed the supply up to
0.9 V for about 0.3 us at tt, because the delay capacitor kept a junction drop
and the clear device had no gate drive at that supply. The start-up node is now
lifted with the supply by a small capacitor to VDD, and it gates READY directly.

The figures come from the start-up bench at tt and ss_cold, on the schematic.
