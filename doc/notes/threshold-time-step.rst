Threshold benches and their time step
=====================================

The threshold and trim staircases ran with a 0.2 ns time step, and the whole
run took 443 CPU minutes against the 200 planned. A staircase through both
networks at ss_cold (codes 180 and 75, thresholds near +-28.5 mV, 8 steps
over +-12 mV) gave these thresholds for comparator A:

========= ============ ============== ==========
Step (ns) Network B    Network A      CPU (s)
========= ============ ============== ==========
0.1       28.27 mV     28.45 mV       330
0.2       28.27 mV     28.45 mV       194
0.5       28.08 mV     28.45 mV       127
1         27.61 mV     28.45 mV       98
2         27.89 mV     28.45 mV       94
========= ============ ============== ==========

Comparator B moved by at most 0.09 mV at 0.5 ns. The staircases now run at
0.5 ns and save only the latch outputs (108 s for the same run), which keeps
every threshold within 0.2 mV of the 0.1 ns run, a fifteenth of the 3 mV
limits on the shifts. Steps of 1 ns and 2 ns save little more and move a
threshold by up to 0.7 mV. Gear integration took 154 s at 0.5 ns and at 1 ns.

The figures come from single runs of the threshold script on the schematic at
ss_cold and tt, outside the sign-off tool, with the deck of the offset bench
set to the codes and span above.
