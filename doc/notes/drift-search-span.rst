Drift bench searched too narrow a span at ss_cold
=================================================

The drift bench searched each trimmed threshold within 16 mV of its target.
At ss_cold, -40 C and 1.62 V, with the words found at 27 C and 1.8 V (146 and
96), comparator A's thresholds lay at 23.2 and 24.8 mV through the two
networks, and comparator B's at -30.8 mV and at the lower end of the span
(-31 mV), so B's error of about 16 mV sat at the edge of what the search could
report. The threshold script now fails a search that never turned at one end
of its span, and that run failed. The drift search now spans 32 mV about each
target in nine steps (0.13 mV).

The figures come from the drift bench on the schematic at ss_cold, -40 C and
1.62 V (signoff sim).
