Drawn comparator too slow to pull its low output down
=====================================================

The first drawn comparator failed comparator_decisions at tt, ss_cold and
ff_hot: at code 0 and 148 mV below its threshold, RN still read 0.36 V at
tt 45 ns after CLKC rose, against the bench's 0.2 VDD, so the staircase
stopped with no clean decision. The drains and outputs were each carried to
routing spines in the outer margins, about 50 um from the pair, on three
channels each. That put 25 to 27 fF of wiring on DP and DN and 19 fF on SN
and RN, about twice the schematic's junctions and drain capacitors. Once the
latch has resolved, the low output falls only through the pair into the
continuous tail, so its last few hundred millivolts take a time set by that
capacitance and the tail current.

DP, DN, SN, RN, SUMP and SUMN now run on short mirrored links 6.5 to 8.8 um
either side of the pair's axis, with DP and DN, and SN and RN, sharing a
track height wherever their spans do not overlap. The extraction then gives
13.3 and 13.5 fF of wiring on DP and DN and 9.4 fF on SN and RN.

The figures come from `signoff run signoff/comparator.toml` (decide bench)
and `signoff extract`, extracted layout.
