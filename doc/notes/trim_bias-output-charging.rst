Slow start of the trim current
==============================

With one unit diode on each output and 500 fF of decoupling, the trim current
took 10.3 us to settle after a 1 us ramp at ss_cold. VBT carries about 1.5 pF
with the comparators' gates, and 100 nA charges it to its diode voltage only
slowly once the loop has started. VBN was given two unit diodes and VBT three,
each at the stated current, and the decoupling was cut to about 290 fF, which
brought the worst settling time to 4.3 us. VBT later needed far more drive
in the assembled front end (see the note on the slice load).

The figures come from the bias's own start-up testbench on the schematic.
