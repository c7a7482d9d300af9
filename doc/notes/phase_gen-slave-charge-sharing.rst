Divider master flipped by the opening slave
===========================================

The first divider on non-overlapping phases drove the slave's input switch
from m2, the master's NAND, which is also the input of the master's keeper. In
the supply-dip review run at ff_hot, 200 ns after the supply had come back to
1.8 V, the select did not change after two falling clock edges in a row. At
the first of them the master had closed (4703.3 ns), and 0.85 ns later the
slave opened onto m2 while its storage node, with its 9 fF, still held the
opposite level. The charge it shared pulled m2 through the switching point,
the master's keeper followed m2 and turned the master's storage node over
(m1 crossed half the supply at 4704.5 ns), and the NAND then held the wrong
level. The slave took the old value, so the networks did not swap. Every
toggle shares charge in this way, because the slave always holds the level
opposite to the one that it is about to take, and only the fast devices at
ff_hot let the keeper react within the glitch.

A second NAND on m1 and the reset now drives the slave's switch, so the
charge that the slave shares disturbs a node that feeds nothing back into the
master.

The figures come from a 5.2 us run of the supply_dip review deck at ff_hot
with the phase generator's inner nodes saved, schematic with extracted
comparators.
