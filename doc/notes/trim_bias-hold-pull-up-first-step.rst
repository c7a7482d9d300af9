Power-up bench stopped by the hold pull-up at ff_hot
====================================================

With the supply detector's hold pull-up built as four PMOS devices of L 20 um
in series, like the start-up pull-up, the power_up bench at ff_hot stopped at
its first time step ("timestep too small" at 0.2 ps, on a trim word source).
The run starts from every node at ground, and the three inner nodes of the
stack, with nothing on them but the junctions of long devices, left that step
unsolvable. The same run starts with the hold pull-up removed, with a single
device, and with the bias as it was before the detector. Stacks of two and
three devices failed in the same way, and a single PMOS longer than 20 um has
no model. The pull-up is now one PMOS of W 0.42 um and L 20 um, which draws
0.31 to 0.83 uA (about 1 uW at tt), and its mirror diode was widened to keep
the hold current at a few nanoamperes.

The failure came from the power_up bench at ff_hot, and the variants were run
from the same deck, all on the schematic.
