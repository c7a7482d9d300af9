Clock coupled onto the tail mirror in the drawn comparator
==========================================================

On the drawn comparator the code 0 threshold at tt came out at -36.1 mV at
the comparator, and at ss_cold the threshold at code 0 moved above -48 mV,
about 20 mV from the schematic's -66.9 mV. A transient of the comparator alone
at ss_cold, code 0 and 48 mV below its threshold, decided the other way from
the schematic, and the same netlist without its wiring capacitance decided as
the schematic does. The clock track and the tail mirror node NB ran side by
side across the whole cell in one routing channel, 7.45 fF apart, so every
rising CLKC edge lifted NB by about 15 mV and the tail current rose by about
half during the integration, which shrinks the injected threshold.

CLKC now reaches that channel on a short link of its own beside the clock
delay devices, and the VBC spine moved away from the clock spine. NB sees
0.16 fF of clock, and the code 0 threshold at tt is -46.9 mV.

The figures come from the decide bench of `signoff run
signoff/comparator.toml` at tt and ss_cold and from transients of its deck
with fixed differences, extracted layout and schematic.
