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

Attempt 3
---------

Cause: the supply_slot review run, which steps the supply only in the periods
of one staircase slot, showed that the shift was taken by the network in
preset during the step and read in the next period (see the note on the step
carried into the next sample). The bottom plate of the positive line is preset
to VDD, so the step's return reaches the positive top alone, and at ss_cold
the top reset at W 1 left 2.9 mV between the tops when they were released. A
train of steps also lowers VBT and the slice gates by 0.8 to 0.9 mV at tt and
ss_cold (bias_probe), which is about 3 % of the slice current and recovers
with a time constant of about 1 us after the train.

Design: the top reset devices of both sampling networks at W 2 instead of W 1,
and the VBC stack at eight times its current (see the note on the cascode
bias), at commit e036388.

Run: ``signoff sim signoff/pastrit.toml supply_step`` at each corner
(schematic). The minutes are the wall time of each single-thread run on a
shared machine.

=========== ============ ============ ============ ===============
Corner      +-15 mV trim +-28.5 trim  shift (mV)   minutes
=========== ============ ============ ============ ===============
tt          1.69         1.78         1.78         31
ss_cold     1.97         2.67         2.67         24
ff_hot      0.56         1.88         1.88         37
=========== ============ ============ ============ ===============

At ss_cold with the +-28.5 mV trim (codes 177 and 77) comparator A moved
-0.98, -0.23 and -0.23 mV and comparator B 2.67, 1.22 and 0.52 mV for
landings at 2.5, 10 and 20 ns, and the decisions came 22.4 ns after the
rising clock edge. The shift now falls with a later landing, so what is left is
taken within the comparison, and mostly by comparator B. In the supply_slot run
comparator B moved 1.31 mV in its own slot for a landing at 10 ns while the
slots after it moved at most 0.38 mV. The row is met at every corner, at
ss_cold with 0.33 mV to spare. At tt and ff_hot comparator B also moves most
for the earliest landing (1.78 and 1.88 mV at 2.5 ns). Each run took 24 to 37
minutes, against the 10-minute cap of a CI run.

Power at tt rose from 35.0 to 36.5 uW (power bench, schematic).
bias_startup gives 3.22, 3.78 and 2.61 us at tt, ss_cold and ff_hot (2.60,
3.07 and 2.01 before), and bias_loop_stability 82.1, 83.7 and 79.3 degrees
(startup and stability benches, schematic).

The common_mode bench at ss_cold gives 2.72 mV with this design (2.48 mV in
the whole run at commit adf7422), and 2.77 mV with the former VBC stack and
the wider top reset, so the VBC change does not cause the rise. Whether the
top reset does was not isolated.

Next: find what makes comparator B follow a step that lands early in its
integration, which is within the comparator, and judge the row on the extracted
comparators once they are drawn.
