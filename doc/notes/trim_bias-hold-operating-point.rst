No operating point at ss_cold with a long hold device
=====================================================

With the supply detector's hold device at L 20 um, the start-up bench at ss_cold
stopped before its first time point: gmin and source stepping failed and the
transient operating point gave NaN on the bias outputs. The ramped bias starts
at zero supply, and at ss and -40 C this NMOS with all its terminals at ground
made the matrix fail. The same operating point converges with the device at
L 4, 8, 10 or 16 um, so the hold device is now shorter (L 8 um, see the note
on the hold pull-up). The PMOS pull-up stays at L 20 um, as in the start-up
pull-up.

The failure came from the start-up bench at ss_cold, and the cause was found
on an operating point of trim_bias alone at zero supply, both on the schematic.

The detector and hold devices that this note describes were later replaced by
the detector of the note Supply detector, which has no bias-free hold.
