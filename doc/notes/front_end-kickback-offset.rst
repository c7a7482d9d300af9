Kickback offset from unequal bottom-plate paths
===============================================

The first assembled front end showed a threshold of about +20 mV at the lines
at mid-code in both comparators, with no mismatch in the models. At the CLKC
edge the two comparators kicked both tops down by 60 to 90 mV in common mode,
and the positive top moved about 45 % further than the negative one, because
its bottom plate reached the line through a 1 um PMOS of about three times the
on-resistance of the 1 um NMOS on the other side. The decision came about
1.5 ns after the edge, while the tops were still settling, so the difference
read as signal.

The PMOS of the positive tracking gate is now 2.7 um wide, which matches the
two paths. With that alone the bus difference ahead of the decision fell to
about 3.4 mV, and the mid-code threshold to about +4 mV at the lines, which
the trim absorbs. Moving the comparator's clock switch below its tail source
cut the kick to about 20 mV and the difference to about 1.5 mV, but the tail
source's gate capacitance then pulled its bias down at every edge and made the
trim about six times steeper near mid-code, so the switch went back above the
tail source. The kick itself is still there (see the attempts on the trimmed
drift and the common-mode shift).

The figures come from a transient of the whole front end at d = 0 on the schematic at tt (signoff sim).
