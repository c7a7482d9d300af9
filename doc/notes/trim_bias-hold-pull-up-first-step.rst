Power-up bench stopped by the hold pull-up at ff_hot
====================================================

With the supply detector's hold pull-up built as four PMOS devices of L 20 um
in series, like the start-up pull-up, the power_up bench at ff_hot stopped at
its first time step ("timestep too small" at 0.2 ps, on a trim word source).
The run starts from every node at ground, and the inner nodes of the stack,
with only the junctions of long devices on them, most likely left that step
unsolvable. The same run starts with the hold pull-up removed, with a single
device, and with the bias as it was before the detector. Stacks of two and
three devices failed in the same way, and a single PMOS longer than 20 um has
no model. The pull-up is now one PMOS of W 0.42 um and L 20 um, which draws
0.31 to 0.83 uA (about 1 uW at tt), and its mirror diode was widened to keep
the hold current at a few nanoamperes. With that pull-up and the hold device
at L 16 um, the start-up bench stopped at its first step in the same way at ff
with 1.98 V, 125 C and resistors and capacitors high, a crossed corner of the
review. With the hold device at L 8 um every start-up and power-up run starts.

The failure came from the power_up bench at ff_hot, and the variants were run
from the same deck, all on the schematic.

The detector and hold devices that this note describes were later replaced by
the detector of the note Supply detector, which has no bias-free hold.
