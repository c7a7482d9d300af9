Ready detector stuck at mid-supply when cold
============================================

The first trim-current detector compared one finger of the VBT diode with
copies of the PTAT and CTAT sources scaled to 0.85 by width (1.84 um for a
2.16 um finger, 0.85 um for a 1 um finger at L 0.5 um). At ss_cold the detector
node sat at 0.76 V with VBT settled, next to the gates' threshold, so READY never
rose and the VBT drive stayed half on. The narrow, short copies carry more
current per micrometre than the fingers they copy. The sources were then made
exact copies of one finger each, with the 0.85 ratio set by the sink's length
(L 3.4 um against 4 um), which kept the node near 0.3 V at every corner
without mismatch. The VBC detector was changed the same way. That margin
later proved smaller than the detector's own mismatch (note Trim-current
detector inside its own mismatch).

The figures come from a 10 us ramp of trim_bias with both comparators as its load at ss_cold, on the schematic.
