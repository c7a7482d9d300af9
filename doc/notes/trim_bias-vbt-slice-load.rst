Trim current slow behind the slice gates
========================================

In the assembled front end the trim current reached its level only about
10 us after a 1 us supply ramp at tt, far later than the bias alone. Each
comparator keeps about 7 pF of slice gate on a local node that is joined to
VBT only late in reset, and at start-up those nodes are empty, so every
refresh pulled VBT down and 300 nA had to charge about 14 pF. VBT now carries
24 unit fingers fed by eight times the first cut's PTAT and CTAT shares, and
the CTAT mirror devices are short (L = 0.5 um) so that their gate node DY does
not become the slow node in turn. The trim current is within 5 % of its final
value about 4 us after the ramp at tt, for about 3.8 uW more.

The figures come from a 12 us start-up transient of the whole front end at tt, on the schematic.
