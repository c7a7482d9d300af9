Comparator decisions on the drawn comparator
============================================

The comparator configuration asks for no wrong or missing decision of the
drawn comparator alone, 5 mV beyond its own threshold on either side at trim
words 0, 128 and 255, each resolved before the clock falls. The decide bench
finds the threshold with a coarse and a fine staircase and needs each output
below 0.2 VDD or above 0.8 VDD 45 ns after CLKC rises. The schematic meets it
at tt, ss_cold and ff_hot.

Once the latch has resolved, the low output falls only through the input
pair into the continuous tail (2.13 uA at tt) and the slice current. At
ss_cold the wiring that the layout adds to the drain, the output, the trim
sum and the bit nets on the low side sets how far that output has fallen at
the read.

Attempt 1
---------

Design: the first drawn comparator, drains and outputs carried to spines in
the outer margins (25 to 27 fF on DP and DN, 19 fF on SN and RN).

Run: ``signoff run signoff/comparator.toml`` (extracted layout).

The bench failed at all three corners. At tt and code 0, 148 mV below the
threshold, RN read 0.36 V at the read.

Attempt 2
---------

Design: drains, outputs and trim sums on short mirrored links beside the pair
(11.6 fF on DN, 6.1 fF on RN, 30 fF on each trim sum).

Run: ``signoff run signoff/comparator.toml`` (extracted layout).

tt and ff_hot gave 0 errors. At ss_cold and code 0, RN read 0.325 V at
-88 mV against 0.324 V, and the staircase stopped.

Attempt 3
---------

Design: the bit switches gathered beside the cascodes, so each trim sum is a
5.6 fF local track, and the bit nets run from the slice array on metal 4.

Run: ``signoff run signoff/comparator.toml`` (extracted layout), and the
bench's deck at ss_cold with parts of the extracted wiring removed.

tt and ff_hot gave 0 errors. At ss_cold the coarse staircase at code 0 is
clean up to -64 mV and stops at -56 mV, the first step above the threshold,
where SN reads 0.421 V. At code 0 every bit is steered to SUMP, so SUMP and
all eight bit nets (about 125 fF of wiring, most of it inside the slice
array) fall with DP and SN once SN is below the trim sum's level. Removing
the wiring of the drains, outputs and trim sums gives 0.337 V, removing the
bit nets' wiring 0.364 V, and only removing both passes.

Attempt 4
---------

Design: a decision detector (a NAND of SN and RN onto a net DONE, with weak
PMOS pull-ups) and a two-device pull-down on each output, gated by DONE and by
the other output, drawn beside the latch and mirrored about the pair's axis.
The schematic meets the bench at ss_cold, with the low output at 0.003 to
0.01 V at the read, and so does the earlier extraction with the ten devices
added to its netlist without their wiring (thresholds -55.9, +2.1 and
+53.9 mV).

Run: ``signoff run signoff/comparator.toml`` on the trial drawing (extracted
layout), the bench's deck at ss_cold with one fixed difference and parts of
the extracted wiring scaled, and ``signoff sim review/pastrit_review.toml
previous_symbol --corner ss_cold`` (schematic).

tt and ff_hot gave 0 errors. At ss_cold the coarse staircase at code 0 is
clean from -160 mV (RN 0.157 V) to -120 mV (RN 0.289 V) and stops at
-112 mV, where RN reads 0.335 V. DONE trips only once the low output is near
0.45 V, about 40 ns after CLKC at -160 mV, against 25 ns in the schematic.
The detector adds 5.3 and 5.8 fF of wiring to SN and RN, and DONE carries
7.1 fF. At -112 mV, halving DONE's wiring gives 0.076 V. At -56 mV, removing
DONE's wiring still leaves 0.438 V, and only halving the outputs' wiring as
well gives 0.071 V.

The pull-downs also carry the decision into the next comparison. The
previous_symbol review run at ss_cold gives a threshold change of 0.47 and
0.50 mV (comparators A and B) with them, against 0.03 and 0.02 mV without
them and the budget's 0.2 mV. Isolating the trim sums from the drains after
the decision (a PMOS switch between each cascode and its drain, gated by
DONE) left 0.49 and 0.51 mV, and emptying the tail as well (an NMOS on TAIL
gated by DONE) raised it to 1.36 and 1.33 mV. The deeper the low side is
pulled, the larger the change, and the trim sums are not the path. The
detector was therefore not merged.

Attempt 5
---------

Design: the drawn comparator of the third attempt, unchanged, with both
devices of the trim bias's cascode stack (M15 and M16, and M51, the copy of
M16 that senses the stack at start-up) made LVT. The trim sums then sit at
0.32 V at ss_cold, 0.25 V at tt and 0.16 V at ff_hot (0.51, 0.45 and 0.37 V
before, DC operating point of the comparator in reset), so the low drain meets
them only near the end of its fall and they move little (SUMP from 0.296 to
0.252 V while SN falls to 0.247 V by the read at ss_cold and code 0). The
slices keep at least 4.8 kT/q across them at ff_hot, and their current drops
1.8 % there and 2.3 % at ss_cold, which the trim search absorbs.

Run: ``signoff run signoff/comparator.toml`` on commit 906cca8 and in the
clean-clone run of commit e03f3a6, which gave the same figures (extracted
layout), and before them the bench's deck at ss_cold with the stack devices
changed.

The row is met at the three corners, with no wrong or late decision.

=========================== ======= ======= =======
Figure                      tt      ss_cold ff_hot
=========================== ======= ======= =======
threshold at code 0 (mV)    -47.4   -54.4   -44.6
threshold at code 128 (mV)  +1.4    +1.9    +0.4
threshold at code 255 (mV)  +45.1   +52.1   +42.6
worst low output read (V)   0.210   0.276   0.266
read level, 0.2 VDD (V)     0.360   0.324   0.396
=========================== ======= ======= =======

What the attempts show
----------------------

Shorter wiring alone cannot meet the read at ss_cold while the low side is
discharged by the tail and slice currents alone, because the slice nodes
that follow the low drain are part of the trim array. A circuit change is
needed: a clocked pull-down on each output once the latch has resolved, or a
cascode that cuts the trim sum off from a drain that falls below it. Either
changes the comparator's offset, kickback and noise, and the layout, so the
row stays open with these figures.

Attempt 4 is such a pull-down. As drawn it trips too late at ss_cold, because
the extracted latch resolves later than the schematic's and the detector's own
wiring loads the outputs. It also leaves a previous-symbol change above its
budget. The slow regeneration on the extracted outputs is what stops the
bench, so the next step is less wiring and load on SN, RN, DP and DN near the latch
rather than more devices on the outputs. Latch devices at twice the width,
tried on the extracted netlist, stopped the staircase earlier, at -80 mV.

Attempt 5 lowers the trim sums instead, so the low side drags far less charge
with it. It changes the trim bias alone, so the drawing and its wiring stay as
they were.
