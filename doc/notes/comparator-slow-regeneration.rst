Slow regeneration with the small tail
=====================================

After the tail was cut to about 2 uA, the previous_symbol and common_mode threshold searches at ss_cold stopped with an undecided comparator: an input within about 20 uV of comparator A's threshold left DEC low 43 ns after the clock edge. The latch NMOS sources sit on the drains, which now fall at only about 50 mV/ns into their 20 fF. With standard-Vt devices and their body effect at -40 C, the latch NMOS barely conducted until the drains were near 0.6 V, and the PMOS only once an output had fallen below about 0.9 V, so the regeneration time constant was near 2.5 ns. The four latch devices are now LVT (NMOS W 1, L 0.3 and PMOS W 1, L 0.35), which brings it to about 1.3 ns, and the same 0.49 mV input decides after 21 ns instead of 26 ns.

The figures come from the previous_symbol review run and the common_mode bench at ss_cold (signoff sim), and from a 300 ns transient of the front end at ss_cold with comparator A at code 128, all on the schematic.
