Decide bench staircase flips back near the threshold
====================================================

The decide bench first required each staircase of the comparator alone to
cross its threshold exactly once. At ss_cold and ff_hot on the first
comparator the fine staircase (0.25 mV a period) failed at code 0: within a
few periods of the crossing the decisions went back to the other side once,
because each decision moves the next threshold a little. A settle of 1 us
before the staircase also left the bias moving during the coarse steps at
ss_cold, so the fine staircase missed the crossing.

The bench now accepts a crossing whose decisions flip back within 2 mV, and
still fails on anything wider (a swapped output reads as a 300 mV overlap),
and it clocks the comparator for 3 us before each staircase. The check at
5 mV beyond the threshold is unchanged.

The figures come from the decide bench of signoff/comparator.toml at
ss_cold and ff_hot (signoff sim), on the schematic of the first comparator.
