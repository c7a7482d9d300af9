Start-up sense held by charge left on the core gate
===================================================

With the start-up sense device on the core diode's gate VG, the bias restarted
3 us after a 1 us ramp that followed a 3 us power-down at tt, against 1.5 us
from a discharged state. VG carries about 2 pF of gate (the core diode, the
k = 8 device and the sense device) and is lifted to about 0.45 V while the supply
is off, because the mirror gate VP is pulled below ground by the falling supply
and drags VG back up through the mirror's gate capacitance as it recovers. The
core diode discharges VG only in weak inversion, so the sense device still held
the start-up node low when the supply returned. The sense device now reads VBN,
the mirror's own output into two unit diodes, which keeps much less charge, and
the restart after the power-down takes the same time as the first start.

The figures come from the start-up bench's ramps on trim_bias with both comparators as its load at tt, on the schematic.
