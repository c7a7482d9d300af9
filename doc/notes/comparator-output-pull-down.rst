Output pull-downs, tried and not kept
=====================================

To bring the low output to ground before the read at ss_cold, a NAND of SN
and RN (net DONE, with weak PMOS pull-ups) and a two-device pull-down on each
output, gated by DONE and by the other output, were added to the comparator.

The first drawing of the decision detector and output pull-downs passed DRC
and LVS, but the decide bench of ``signoff run signoff/comparator.toml`` at
ss_cold (extracted layout) stopped at its first step: at code 0 and -160 mV
RN read 0.360 V 45 ns after CLKC rose, against 0.257 V on the layout without
the detector. DONE rose only at about 40 ns, where the schematic's rises at
25 ns. DONE ran on tracks in the channels above and below the latch row,
joined by a link on the pair's axis, and carried 9.9 fF of wiring, with
1.8 fF to RN and 1.5 fF to SN. The NMOS reached 11.5 um from the axis, so
each output also gained about 7 fF of wiring.

The upper device of each NAND stack now has its gate down, on its own side's
output track in the channel below, so DONE runs in the channel above alone,
between two slots that are empty near the axis. The NMOS stand 6.7 to 10.4 um
from the axis, and each PMOS drain shares its stub with the NAND drain below
it. DONE then carries 7.1 fF and SN and RN 11.1 and 11.9 fF (5.8 and 6.1 fF
without the detector). The same step reads 0.157 V. With DONE's wiring halved
in the extracted netlist, the step at -112 mV reads 0.076 V instead of
0.338 V. The bench still stops at ss_cold, at -112 mV with RN at 0.335 V,
and nearer the threshold the outputs' own wiring limits it more than DONE's
(Comparator decisions on the drawn comparator, Attempt 4).

In the front end the pull-downs moved each comparator's threshold after a
-30 mV symbol against after a +30 mV one by 0.47 and 0.50 mV at ss_cold,
against 0.03 and 0.02 mV without them (previous_symbol review run,
schematic). Pulling the low output to ground drags its drain, the tail and the
trim sum down with it. What carries over into the next comparison was not
isolated. Cutting the trim sums off the drains did not change
the figure, and emptying the tail as well nearly tripled it. The detector and
the pull-downs were removed again, and the drawing stays as it was.

The figures come from the decide bench at ss_cold and from its deck with
fixed differences and DONE's wiring scaled (extracted layout, trial drawing
not merged), and from the previous_symbol review run (schematic).
