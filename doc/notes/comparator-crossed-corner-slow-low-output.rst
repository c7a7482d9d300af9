Comparator misses its read at ff with high R and C
==================================================

The decide bench of ``review/comparator_corners.toml`` at ff, 1.98 V, 125 C
with resistors and capacitors high (extracted layout, LVT cascode stack)
stops at code 0 on the first step of its coarse staircase (-160 mV), where
the low output RN reads 0.496 V 45 ns after CLKC against 0.2 VDD (0.396 V).
The other three crossed corners and the three locked corners give no error.

The tail node sits near 0.54 V in reset at ff_hot (input common mode 0.99 V,
DC operating point), so after the decision the low side most likely falls
only as fast as the tail current empties both drains and the tail node
together, and the high MIM corner adds to the drain capacitance. This was not
traced in a waveform, and no fix is made. Output pull-downs, the obvious
remedy, were tried for ss_cold and raised the previous-symbol change above
its budget (Output pull-downs, tried and not kept). The case is listed under
crossed_corners in signoff/pending.
