Trim-current detector inside its own mismatch
=============================================

On one fixed-seed mismatch sample of ten, READY never rose, at tt and at
ss_cold alike (sample 10 of the ready_start bench, trim bias loaded by both
extracted comparators with the clock running). The detector node TRIM rested
at 0.65 V at tt and 0.66 V at ss_cold, against 0.06 to 0.38 V on the dice
that started, so M62 held the ready delay cleared. At ss_cold the kick M47
stayed half on as well.

TRIM compared 1/24 copies of VBT's two sources (M40 from VP, M41 from DY) with
one finger of the VBT diode M13 drawn at L 3.4 um instead of 4 um, so the sink
exceeded the sources by only the 15 % that the shorter length gave. The copy
of the CTAT source is two fingers of W 1 um and L 0.5 um, whose threshold
sigma in the kit's mismatch model is 5.9 mV, about a fifth of its current in
weak inversion. Operating points of the trim bias alone with both sides of
TRIM held at 0.8 V give the ratio of sink to sources:

=========== ============ ================== ==========
Corner      nominal      30 samples, mean   lowest
                         and sigma
=========== ============ ================== ==========
tt          1.16         1.14, 0.06         1.01
ss_cold     1.14         1.11, 0.08         0.94
ff_hot      1.19         1.18, 0.04         1.08
=========== ============ ================== ==========

Where the ratio comes near 1, TRIM rests at mid-rail and the kick regulates
VBT's current up to the ratio instead of letting go.

The sources are now 1/12 copies (two fingers of M11 and four of M12) and the
sink is four whole fingers of M13 at L 4 um, so TRIM falls once VBT carries
half of its final current. With both sides made of whole fingers the ratio is
2.10 nominal at tt, ss_cold and ff_hot, 2.08 with a sigma of 0.08, 0.11 and
0.06 over 30 samples, and 1.86 at the lowest (ss_cold). The branch draws about
0.1 uA more. The VBC detector gives a ratio of 2.09 at tt, 2.23 at ss_cold and
1.89 at ff_hot (30 samples: 1.84 at the lowest), so it lets go at about half
of VBC's current too, not at the 0.85 that the datasheet stated before.

The ratios come from operating points of the trim bias's schematic netlist in
ngspice with the kit's mismatch models and seeds 1 to 30, run outside signoff.
The READY figures come from the ready_start bench (``signoff sim``, seeds 1 to
10), which now finds READY on every die at tt and ss_cold, with TRIM at 0.015
to 0.023 V.
