Supply detector trip over mismatch
==================================

On two fixed-seed mismatch samples of ten at ss_cold the supply detector read
1.62 V as too low: the rising trip was 1.632 V on sample 1 and 1.627 V on
sample 4, so READY never rose at the bottom of the supply range, and it was
1.620 V on ff_hot sample 1 (detector_trip bench). Over 30 samples of the trim
bias alone the rising trip had a sigma of 28 mV at tt and at ss_cold, against
the 40 mV between the nominal trip at ss_cold and 1.62 V.

The trip is SG plus the source-gate voltage of M74, and SG was a copy of the
core current (M70, a copy of the mirror diode M3) on R4. Forty samples at
ss_cold with mismatch left in one group of devices at a time split the sigma
of the rising trip as follows:

================================= ===============
Devices with mismatch             sigma (mV)
================================= ===============
M3 and M4, the core's mirror      22
M70, the copy into R4             13
M1 and M2, the core pair          7
M74, M75, M89 and VBN's devices   4.7
R1 and R4                         1.3
all                               28.5
================================= ===============

M3's threshold enters twice, through the core current that M4 and M3 set and
through the ratio of M70 to M3, and R4 scales both into the trip.

SG now takes its current from a replica of the M2 branch (M71 and R5, drawn as
M2 and R1 with their gates on VG), whose source resistor keeps its own error small, through a long PMOS mirror (M72 and M73, W 8 um, L 16
um), so M3 reaches the trip only through the core current. The sigma of the
rising trip fell to 15 to 16 mV. R4 was then shortened from 3290 to 3110 um,
which lowers the trip by 30 mV at -40 C and 48 mV at 125 C and so also makes
it nearly flat over temperature (nominal 1.549 and 1.551 V at ss, 1.516 and
1.519 V at ff, at -40 and 125 C).

The long mirror's gates put about 2 pF on its diode node SD, so after
power-up SG stayed near ground for 3 us at tt while the replica pulled SD
down, the detector read the supply good at once, and READY rose before the
tail and slice currents had settled (ready_before_settled 2 at tt and
ff_hot). M76 now holds SD low while the core is off, so SG starts at the
supply and comes down with the core's start-up overshoot as it did before.

The replica's drain junction sits on SD, so on a fall of 0.5 V/us SG sags
by about 30 mV before the crossing at ff_hot, and READY falls 53 to 114 ns
after the falling trip over the corners, against 72 to 82 ns before. With the
lower trip, READY at ss_cold falls at 1.512 V on that fall, below the 1.535 V
at which the front end stopped decoding in the lowest-supply review run
(earlier divider and detector), so READY no longer falls ahead of the
misreads there. Keeping it ahead on every die would put the rising trip above
1.62 V on some, so the supply range was given the priority.

The sigma split comes from the detector's ramps in ngspice on the schematic
netlist with the kit's mismatch models, seeds 1 to 40, and the mismatch of
the other devices removed, run outside signoff. The trips over mismatch come
from the detector_trip bench, the start-up figures from the start-up bench
and the falling figures from the detector_trip review deck, all ``signoff
sim`` on the schematic.
