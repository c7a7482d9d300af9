Longer tail source moves the common-mode shift the wrong way
=============================================================

The tail source's output conductance makes about half of the comparator's own
threshold movement over the bus range: its current rises 4.6 % from 0.8 to
1.0 V of input common mode at ss_cold (DC sweep, extracted netlist). With the
tail and its local diode at L 4 instead of L 1 at the same width, the
comparator alone moved half as much at code 0 (-56.6 to -52.1 mV over -175 to
+175 mV, against -61.1 to -53.0 mV), but the front end's common_mode bench at
ss_cold gave 4.125 mV instead of 3.25 mV (``signoff sim`` with the output
pull-downs of that time added by hand to the extracted netlist). The larger
part of the front end's movement therefore lies outside the comparator
alone. The tail stays at L 1. The row was met instead by lowering the trim
sums with the LVT cascode stack (attempts on the common-mode shift,
Attempts 4 and 5).
