Slice channel charge on VBT
===========================

Both pair drains collapse to ground after every decision, and the summing nodes and slice drains follow them into triode. With the slice gates on VBT, this pulled VBT down by 53 mV at each decision at tt, and because the diode restores VBT exponentially the average drifted over microseconds, which a short testbench does not show. The slice gates now sit on a local node that is joined to VBT only late in reset through a small switch driven by a slowly rising copy of the inverted clock, so the gate charge returns to its operating value before the switch closes and VBT moves by less than 0.5 mV.

The figures come from the comparator's own testbenches on the schematic (signoff sim, tt unless a corner is named), biased by trim_bias.
