Slow start-up pull-up
=====================

The start-up node was first pulled up by ten PMOS devices of L 20 um in series,
chosen for a standing current of 30 to 90 nA. After a 1 us ramp at tt the node
stayed near 0.15 V for 2.5 us, and the core started 3 us late. The stack's own
channel, about 0.7 pF spread along 200 um of gate length, charges through the
stack's resistance, so its time constant is microseconds. Four devices in
series start the core within about 1 us of the ramp's end, for a standing
current of about 100 nA, and the sense device was made six units wide to keep
five times that in hand.

The figures come from a 10 us ramp of trim_bias with both comparators as its load at tt, on the schematic.
