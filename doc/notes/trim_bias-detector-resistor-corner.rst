Supply detector trip over the resistor corners
==============================================

The trip is SG plus the source-gate voltage of M74 at two core currents. SG is
the core current on a resistor of the core's type and so nearly free of the
resistor corner, but the current itself scales with 1/R. At the low resistor
corner M74 runs at a higher current and needs a larger source-gate voltage,
and SG also rises by about 10 mV because the core's devices leave weak
inversion. At the same process and temperature the rising trip moved by 24 to
29 mV between the high and the low resistor corner. A wider M74 (W 16 um) left
26 mV, and a narrow long one (W 0.42 um, L 2 um) in moderate inversion gave
47 mV, so M74 is W 5 um at L 0.5 um, where the temperature and process terms
also cancel best with the ratio of R4 to R1.

The first placement (R4 3510 um, hysteresis 11 to 24 mV) put the rising trip
at 1.633 V at ss_cold_rc_low, above the 1.62 V operating supply. R4 was
shortened to 3290 um and the hysteresis device lengthened from L 4 to L 8 um,
which brought the rising trip to 1.603 V there. The spread then cost the
falling trip at the other corners, which ended at 1.550 V at tt and 1.528 V at
ff_hot_rc_high. With SG now fed from a replica of the core branch, R4 is
3110 um, and the rising trip at ss_cold_rc_low is 1.571 V (note Supply
detector trip over mismatch).

The figures come from the detector_trip review deck of the trim bias alone at
tt, ss_cold, ff_hot and the crossed corners of the trim bias, on the schematic,
with the earlier copy of the core current into R4 unless they name the replica.
