Supply-step shift
=================

The specification holds the threshold to 3 mV of movement when a 100 mV VDD
step with 1 ns edges lands in the comparison phase. The supply_step bench
trims both comparators to +-15 mV and to +-28.5 mV, takes both thresholds
through both networks with and without the step landing 2.5, 10 and 20 ns
into each comparison, and prints the largest movement.

Attempt 1
---------

Design: the first assembled front end, with the tail switch above the tail
source and a replica holding the tail node in reset.

Run: the whole run of commit fc653f4 (schematic).

The row gave 0.47 mV at tt, 7.52 mV at ss_cold and 0.52 mV at ff_hot. The
bench dropped the step back at every falling clock edge, and at ss_cold that
return edge fell in the next network's preparation and halved its sample, so
the ss_cold figure was not the landing alone (see the note on the return
edge). The bench was changed to return the step within the same comparison.

Attempt 2
---------

Design: the comparator with a continuous tail, a tail 4.7 times lower,
matched drain capacitors, LVT latch devices and buffered latch inputs, and
the trim bias with its current-sensing start-up and VBT and VBC start-up
drive.

Run: the whole ``signoff run signoff/pastrit.toml`` at commit adf7422
(schematic), with the step returning 42 ns after the rising clock edge.

======================= ====== ======= ======
Figure                  tt     ss_cold ff_hot
======================= ====== ======= ======
shift (mV)              1.88   6.38    1.83
======================= ====== ======= ======

At ss_cold, with the +-28.5 mV trim, comparator A moved 2.58, 3.38 and
3.42 mV and comparator B 6.38, 4.92 and 4.17 mV for landings at 2.5, 10 and
20 ns. The decisions came about 21 ns after the edge, so the 20 ns landing
is close to the decision, yet it moves the threshold nearly as much as the
earliest one. The shift is therefore carried from period to period rather
than taken within the comparison. The step repeats in every period, so a
bias line that does not recover within a period, or a sampling network that
keeps part of the step through its preset, would do this. Neither was
isolated in this attempt.

Next: hold the step to a single comparison in a longer run to see whether
the shift decays over periods, probe VBN, VBT, VBC and the bottom-plate
preset levels across the step, and repeat at ss_cold.
