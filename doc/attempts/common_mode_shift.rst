Common-mode shift
=================

The specification holds the threshold to 3 mV of movement as both lines shift
together by up to 200 mV from their rails. The common_mode bench trims both
comparators to +-15 mV and to +-28.5 mV by successive approximation, then
bisects both thresholds through both networks at shifts of -200, 0 and
+200 mV, and prints the largest movement of either comparator from its value at
no shift. It also prints the sampling gain of each side and the bus-minus-top
difference ahead of the clock edge.

Attempt 1
---------

Design: the first assembled front end (the same as attempt 1 of the trimmed
drift).

Run: ``signoff sim signoff/pastrit.toml common_mode --corner tt`` (schematic).

=========================== =========
Figure                      Value
=========================== =========
movement at +-15 mV trim    4.95 mV
movement at +-28.5 mV trim  6.28 mV
alpha_p, alpha_n            0.8522, 0.8514
alpha_p - alpha_n           0.10 %
=========================== =========

The whole run of the README gave 6.56 mV at tt, 7.99 mV at ss_cold and
6.33 mV at ff_hot. The sampling gains match within 0.1 % at tt, so the networks do not cause the
movement. The comparators kick both tops down by about 20 mV in common mode as
they start to integrate, and the part of the kick that the two bottom-plate
paths turn into a difference reads as an input. The tracking gates' on
resistance changes with the line level, and the comparators' input common
mode runs from 0.72 to 1.06 V, so the kick and its conversion both follow the
shift. The movement grows with the trim word, which points at the same clock
edge burst that makes the trimmed drift follow the supply.

Next: cut the kick at its source, the tail node's charge sharing at the clock
edge, and repeat at all three corners.

Attempt 2
---------

Design: the comparator with a continuous tail (no tail switch or replica),
a tail 4.7 times lower, matched 2 um by 2 um MIM drain capacitors and LVT
latch devices, the latch inputs buffered by two inverters each, and the
unit slice current scaled with the tail.

Run: the whole ``signoff run signoff/pastrit.toml`` of the README (schematic).
The bench now finds each threshold in one transient to 0.09 mV over
+-12 mV, where the first bench's +-6 mV span had cut the movement off.

=========================== ====== ======= ======
Figure                      tt     ss_cold ff_hot
=========================== ====== ======= ======
movement at +-15 mV trim    0.94   1.31    1.36
movement at +-28.5 mV trim  1.59   2.48    1.59
alpha_p - alpha_n (%)       0.10   -0.07   -0.25
=========================== ====== ======= ======

The row is met on the schematic at every corner, with 0.5 mV of margin at
ss_cold. The movement still grows with the trim word, about 9 % of the
injection at ss_cold. Its cause was not isolated; the body effect on the
pair's slope factor as its source follows the common mode is one candidate.
The row asks for the extracted comparators, which are not drawn yet.

Attempt 3
---------

Design: the drawn comparator (extracted, capacitance only), the top reset
devices of both sampling networks at W 2 and the VBC stack at four times the
core current.

Run: ``signoff sim signoff/pastrit.toml common_mode --corner ss_cold``
(extracted comparators), with the threshold search over +-8 mV in six steps
(0.25 mV).

At ss_cold the thresholds moved by 1.0 and 0.0 mV at a -200 mV shift and by
-3.25 and +2.75 mV at +200 mV, so the row gave 3.25 mV and is missed. Both
comparators move toward mid-code at the higher common mode, so the injected
part of the trim shrinks by about a tenth, as on the schematic, where the
same run gave 2.72 mV after the sampling network and bias changes. alpha_p -
alpha_n was 0.04 %, and the buses settled onto the tops within 0.07 mV, so
the sampling networks are not the cause. The tail current rising with its
drain voltage as the common mode rises would shrink the injection this way,
and a longer tail source is the candidate.

Attempt 4
---------

Design: the tail source and its local diode at L 4 instead of L 1 at the same
width, tried together with the output pull-downs of the comparator decisions'
fourth attempt (not kept), with the new devices added by hand to the
extracted netlist.

Run: ``signoff sim signoff/pastrit.toml common_mode --corner ss_cold``, and the
decide bench's deck at ss_cold cut to code 0 with the input common mode moved
by -175, 0 and +175 mV, the bus range of the common_mode bench. The DC
sweep of the tail current against the input common mode at ss_cold came from
the same extracted netlist.

====================================== ================= =================
Figure (ss_cold, mV)                   tail at L 1       tail at L 4
====================================== ================= =================
front end, A at -200 / +200 mV         +3.25 / -3.25     +4.125 / -2.875
front end, B at -200 / +200 mV         -3.0 / +1.75      -3.125 / +1.5
shift_mv                               3.25              4.125
comparator alone, code 0, at -175 /    -61.1 / -56.0 /   -56.6 / -53.6 /
0 / +175 mV                            -53.0             -52.1
====================================== ================= =================

Without the pull-downs the comparator alone gave -61.4, -56.1 and -53.1 mV,
so they do not move its threshold, but in the front end they moved the
thresholds outward at -200 mV (+1.0 and 0.0 mV in the third attempt). The
comparator's own movement is about 14 % of the injection over the bus range,
and the tail's output conductance makes about half of it: the tail current
rises 4.6 % from 0.8 to 1.0 V of input common mode at L 1 and 2.1 % at L 4.
In the front end the longer tail made the row worse, so the larger part of
the movement there comes from outside the comparator alone. The kick of one
comparator, which carries the opposite trim, read by the other through the
shared buses is the candidate, and it was not isolated. The tail stays at
L 1, and the row stays at the third attempt's 3.25 mV.

Attempt 5
---------

Design: the drawn comparator of the third attempt with the trim bias's cascode
stack made LVT (Comparator decisions on the drawn comparator, Attempt 5), so
the trim sums sit 0.19 to 0.20 V lower and the drains meet them only near the
end of their fall after the decision.

Run: ``make signoff`` on commit 906cca8, before the clean-clone run of
commit e03f3a6 (extracted comparators). The clean-clone run gave the same
figures except 1.63 mV at ff_hot.

============================ =============== =============== ===============
Figure (mV)                  tt              ss_cold         ff_hot
============================ =============== =============== ===============
A at -200 and +200 mV        +1.5, -1.375    +1.375, -3.0    +1.5, +0.5
B at -200 and +200 mV        -1.0, +0.75     -0.5, +2.375    -1.5, +1.5
shift_mv                     1.5             3.0             1.5
============================ =============== =============== ===============

The row is met at every corner, at ss_cold with no margin at the search's
0.25 mV resolution. The trim sums that followed the low drain down in every
comparison were part of the movement, and the remaining movement at +200 mV
at ss_cold is still the injection shrinking by about a tenth.

Later run, not an attempt
-------------------------

Design: the present front end after the network-swap and supply-detector work
(divider on non-overlapping phases, supply detector of the note Supply
detector). Nothing in it was aimed at this row.

Run: the clean-clone run of commit 902d93a (extracted comparators).

============================ =============== =============== ===============
Figure (mV)                  tt              ss_cold         ff_hot
============================ =============== =============== ===============
A at -200 and +200 mV        +1.625, -1.0    +1.75, -3.125   +1.5, +0.25
B at -200 and +200 mV        -1.125, +0.75   -0.375, +2.625  -1.25, +1.5
shift_mv                     1.625           3.125           1.5
============================ =============== =============== ===============

The row is missed at ss_cold by one step of the search (0.125 mV), again on
comparator A at +200 mV. The phase edges after the falling clock edge come
2.9 ns later at ss_cold with the new divider, which shortens the tracking
before the comparison from 11.1 to 8.2 ns, and the supply detector hangs two
VBN units on the tail bias. Which of the two moved the row was not isolated,
and the row is listed as pending.
