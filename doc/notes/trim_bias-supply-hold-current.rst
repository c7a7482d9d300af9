Supply detector held low at the lowest supply
=============================================

The supply detector's comparison node must read low while the core is off, when
its bias sinks carry nothing, so it has a small hold current that needs no bias,
a mirror of a weak PMOS pull-up with its gate on VSS. In the first cut the
pull-up was two devices in series and its mirror diode was 8 um wide at L 1 um,
with the hold device at L 20 um. At ss_cold and 1.62 V the hold device sank
23 nA beside the 41 nA of the comparison sink, against a 42 nA mirror of the
branch, so the detector read the supply low at the lowest operating supply and
READY would never have risen. The nominal ratio of 1 to 48 came out near
1 to 14 between the short diode and the long hold device.

The hold device (L 8 um) now takes 2.8 to 7.5 nA from a pull-up of 0.31 to
0.83 uA through a 16 um mirror diode, and raises the trip by 25 to 35 mV (DC
sweeps of trim_bias alone with and without it, at the three corners).

The figures come from an operating point of trim_bias alone at ss_cold, on the
schematic.

The detector and hold devices that this note describes were later replaced by
the detector of the note Supply detector, which has no bias-free hold.
