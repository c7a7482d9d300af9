Drawn comparator misses its decisions at ss_cold
================================================

The decide bench on the drawn comparator gives no errors at tt and ff_hot but
stops at ss_cold at code 0. In the first drawn comparator the low output RN
read 0.298 V 45 ns after CLKC rose at an input difference of -160 mV, and
0.325 V at -88 mV, against the bench's 0.2 VDD (0.324 V). The
schematic reads 0.180 V and at most 0.244 V on the same staircase.

After the latch has resolved, the low output falls only through the input
pair into the continuous tail. Once the drain on that side falls below its
trim sum, the trim sum empties into it through the cascode. At code 0 every
bit is steered to SUMP, so on the SUMP side the trim sum and all eight slice
nodes (BIT0 to BIT7) then fall together with DP and SN, and the slice current
has to discharge them as well. The first layout added 11.6 fF of wiring to
each drain, 6 fF to each output and 30 fF to each trim sum. The trim sums ran
across the whole row of bit switches and up 40 um links to the cascodes.

The bit switches now stand in two mirrored groups in the lower pair row beside
the cascodes. The trim sums are short local tracks, and the bit nets and the
switch gates come up from the channels below on metal 4. The small bits'
straps in the shared column start at their lowest unit. The extraction then
gives these figures (fF of wiring).

======================= =============== =============
Net                     first layout    now
======================= =============== =============
DP, DN                  11.5, 11.6      11.3, 11.4
SN, RN                  5.8, 6.1        5.8, 6.1
SUMP, SUMN              30.1, 30.2      5.6, 5.6
BIT0, BIT7              18.0, 52.1      24.0, 65.4
RN, DN and SUMN to      44.4            19.9
other nets
SN, DP, SUMP and BIT*   163.5           167.3
to other nets
======================= =============== =============

With these, the coarse staircase at code 0 is clean from -160 mV up to -64 mV,
its last step below the threshold (RN 0.257 and 0.311 V), and the run now
stops at the first step above the threshold (-56 mV), where SN reads 0.421 V.
The waveform of that period shows the latch resolving about 25 ns after CLKC,
and SN, DP, SUMP and every BIT node then falling together from about 0.48 V,
by 6 mV/ns at the read. The bit nets' wiring to VS and VSS (about 125 fF, most
of it in the slice array) dominates that load. With the wiring on DP, DN, SN,
RN, SUMP and SUMN removed from this extraction the step reads 0.337 V, with the
wiring on BIT0 to BIT7 removed 0.364 V, and only with both removed does the
bench pass, with the schematic's thresholds (-66.9, +0.6 and +66.6 mV).
Shorter drain, output and trim sum wiring alone cannot meet the bench at
ss_cold. The slice nodes' wiring in the array must fall to a small part of its
present value as well, or the low side needs more pull-down after the
decision, which is a change of the circuit.

The figures come from the decide bench of `signoff run
signoff/comparator.toml` at ss_cold, from `signoff sim ... --schematic`, from
`signoff extract`, and from the bench's deck at ss_cold with parts of the
wiring removed and the last periods' waveforms written out, extracted layout
and schematic.

The fix is in the trim bias. Both devices of its cascode stack (M15, M16, and
M51, which senses the stack at start-up) are now LVT, so the trim sums sit at
0.32 V at ss_cold instead of 0.51 V (DC in reset). The low drain then meets
them only near the end of its fall, so the trim sum and bit nets move little:
at code 0, 47 ns after CLKC, SN and DP read 0.247 V and SUMP 0.252 V, against
0.296 V at the clock edge (a deck of the decide bench at ss_cold with a fixed
difference 14 mV beyond the threshold, extracted layout).
The decide bench then meets the row at tt, ss_cold and ff_hot on the same
drawing, with the low output at most 0.276 V at the read at ss_cold
(``signoff run signoff/comparator.toml``, extracted layout).
