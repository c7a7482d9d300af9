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
two paths, and the comparator's clock switch sits below its tail source, so
the tail node no longer shares charge with a discharged node at the edge. The
common-mode kick fell to about 20 mV, arriving over 3 ns instead of 0.2 ns,
and the bus difference at the decision fell from 17 mV to about 1.5 mV.

The figures come from a transient of the whole front end at d = 0 on the schematic at tt (signoff sim).
