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
