Supply detector reference pulled down by a falling supply
=========================================================

The detector compares the supply against SG plus the source-gate voltage of
M74, where SG is a copy of the core current on R4. On a fall of 1.8 to 1.3 V
in 1 us the PMOS mirrors on VP lose a few percent of their current for as long
as the supply moves, and VBN sags by about 4 mV with them. Without a capacitor
on SG, SG followed this dip and sat 18 to 40 mV below its static value when the
supply crossed the falling trip, so the source-gate voltage of M74 shrank more
slowly than the supply and READY fell 95 to 130 ns after the crossing at tt.
A quarter of R4 with four times the current did not help (134 ns), because the
dip is a fraction of the current and SG = I R4 keeps it.

A capacitor on SG holds it through the dip, but it also filters the core's
start-up overshoot out of SG, and the overshoot was what held the detector
low until the core had settled. With 1 pF (a time constant of 3.7 us) the
detector read the supply good through the overshoot at tt, and READY rose
before the tail and slice currents had settled (ready_before_settled 2). At
ss_cold, with only 30 to 40 mV between the trip and the 1.62 V supply, SG
kept the integrated overshoot for so long that the detector released 6.5 us
after the ramp. With 0.29 pF READY still rose 1.86 us after the power-down
ramp at ff_hot, 0.9 us before the currents settled, because the ready delay
charges from a copy of the overshooting core current.

C6 is now 9 by 9 um (about 0.16 pF, a time constant near 0.6 us). The falling
delay was then 72 to 82 ns over the corners, against 55 to 66 ns with 0.29 pF,
and READY came after the currents had settled at every corner of the start-up
bench. SG is now fed from a replica of the core branch, whose drain junction
lets SG sag on a fast fall, and the falling delay is 53 to 114 ns (notes
Supply detector and Supply detector trip over mismatch).

The figures come from the detector_trip review deck of the trim bias alone,
the start-up bench and transients of the start-up bench's deck with the
detector's nodes saved, all on the schematic.
