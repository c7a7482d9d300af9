Trimmed drift
=============

The specification holds the threshold within 8 mV of its +-15 mV target from
-40 to 125 C and from 1.62 to 1.98 V, after a trim at 27 C and 1.8 V at the
same process corner. The drift bench trims both comparators by successive
approximation at 27 C and 1.8 V and then bisects both thresholds at each
combination of temperature and supply, through both networks.

Attempt 1
---------

Design: the first assembled front end, with continuous trim slices, the tail
clock switch above the tail source, and matched bottom-plate tracking gates.

Run: ``signoff sim signoff/pastrit.toml drift --corner tt`` (schematic).

=================== ========== ========== ==========
Condition           A (mV)     B (mV)     error (mV)
=================== ========== ========== ==========
-40 C, 1.62 V       +20.75     -25.50     10.50
-40 C, 1.98 V       +13.59     -12.16     2.84
125 C, 1.62 V       +14.78     -19.53     4.53
125 C, 1.98 V       +10.66     -11.78     4.34
=================== ========== ========== ==========

Trim words were 144 for comparator A and 97 for comparator B. The whole run
of the README, with the stiffer VBT of the final trim bias, gave 10.7 mV at
tt, 15.7 mV at ss_cold and 8.59 mV at ff_hot, each at -40 C and 1.62 V. The error follows
the supply far more than the temperature: at -40 C the injected part of both
thresholds grows by about half from 1.98 V to 1.62 V, where the budget allows
1 mV for supply in all. With the tail switch above the tail source, the tail
source's drain sits at ground through reset, so the tail node shares charge
with it at the clock edge and the pair draws a burst of current before it
settles to the tail current. The burst carries the pair's differential current
but not the slices', and its size follows the input common mode (VDD/2) and
the tail node level, so the gain of the injected current falls as VDD rises.
A version with the switch below the tail source avoided the burst, but its
tail source's gate capacitance then pulled the tail bias down at the edge and
multiplied the trim gain near mid-code by about six.

A second try on the bias alone, eight unit diodes on VBN instead of two, cut
the clock kick's lift of the tail current from 19 % to 7 % but left the worst
error at tt unchanged (10.5 mV at -40 C and 1.62 V, 2.4 mV at 1.98 V), so the
tail bias is not the cause. That change was not kept.

Next: hold the tail source's drain at the tail level through reset without a
static current, or take the trim gain from a ratio that the burst cannot
change, and repeat the drift bench at all three corners.

Attempt 2
---------

Design: the comparator with a continuous tail (no tail switch or replica),
a tail 4.7 times lower, matched drain capacitors, LVT latch devices and
buffered latch inputs, with the unit slice current scaled with the tail.

Run: the whole ``signoff run signoff/pastrit.toml`` at commit adf7422
(schematic). The drift bench now clocks for 2 us before its thresholds.

=============== ====== ======= ======
Figure          tt     ss_cold ff_hot
=============== ====== ======= ======
error (mV)      3.38   3.13    3.75
=============== ====== ======= ======

The row is met at every corner. The worst error is at -40 C and 1.62 V in
each corner. The injected part still moves with temperature (about 18 mV at
-40 C against 13 mV at 125 C for a 15 mV target at tt), which the 3 %
flatness of the plan does not yet reach, but both comparators move
together and the error stays under half the limit.
