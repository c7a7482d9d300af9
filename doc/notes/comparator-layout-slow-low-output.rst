Drawn comparator misses its decisions at ss_cold
================================================

The decide bench on the drawn comparator gives no errors at tt and ff_hot but
stops at ss_cold: at code 0 the low output RN reads 0.298 V 45 ns after CLKC
rises with the inputs 160 mV below the threshold, and 0.325 V at 88 mV below,
against the bench's 0.2 VDD (0.324 V). The schematic reads 0.180 V and at most
0.244 V on the same staircase.

After the latch has resolved, the low output falls only through the input
pair into the continuous tail, and at code 0 the idle trim sum on that side
(SUMN at about 0.61 V) empties into the drain through its cascode once the
drain falls below it. The layout adds 11.6 fF of wiring to each drain, 6 fF to
each output and 30 fF to each trim sum, against a few femtofarads of junction
in the schematic. With the wiring on DP, DN, SN, RN, SUMP and SUMN removed
from the extracted netlist, the read at 160 mV is 0.180 V again, as on the
schematic. Without the output and drain wiring alone it is 0.217 V, and
without the trim sums' alone 0.248 V. The wiring on the slice nodes, the tail
and the clock moves it by less than 0.015 V.

Shorter drain and output links (from 13.5 to 11.6 fF on DN and from 9.4 to
6.1 fF on RN) did not bring the read below 0.324 V. The trim sums run across
the whole row of bit switches, about 80 um, and on 40 um links from there up
to the cascodes beside the pair. A fix needs either far less wiring on those
six nets (bit switches gathered under the cascodes, and a compact pair, latch
and precharge group) or more pull-down on the low side after the decision,
which is a change of the circuit.

The figures come from the decide bench of `signoff run
signoff/comparator.toml` at ss_cold, from `signoff sim ... --schematic`, and
from transients of the bench's deck at ss_cold, code 0 and fixed differences
with parts of the wiring removed, extracted layout and schematic.
