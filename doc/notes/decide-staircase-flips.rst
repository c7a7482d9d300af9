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
and it clocks the comparator for 3 us before the staircases. The check at
5 mV beyond the threshold is unchanged. The coarse staircase, the fine one
and the check now follow each other in one transient a code, so the settle is
paid once a code, with the coarse staircase in 8 mV steps and the fine one
over 12 mV. At tt this gives the same three thresholds as the separate runs
(-56.375, 0.375 and 56.375 mV) in 108 s of CPU time.

The flips come from the decide bench of signoff/comparator.toml at ss_cold
and ff_hot (signoff sim), on the schematic of the first comparator, and the
figures at tt from the same bench on the schematic of the revised
comparator.
