Supply step carried into the next sample
========================================

With the step landing in every comparison, the supply_step bench moved both
thresholds by 2.6 to 6.4 mV at ss_cold wherever the step landed. The
supply_slot review run puts the step into every fourth period only, those of
one staircase slot, at the +-28.5 mV words of ss_cold (176 and 64). A step in
comparator A's periods through network B moved that slot by 0.19 mV and
comparator A's next slot, through network A, by 3.38 mV. A step in
comparator B's periods through network B moved that slot by 1.31 mV and the
next one by 3.66 mV. The shift was therefore taken by the network that was
being preset during the step, and read in the period after it.

The cause is the top reset. The bottom plate of the positive line is preset to
VDD, so the whole step and its return reach the positive top through Cs, while
the negative top sees neither. At ss_cold the LVT top reset devices at W 1
have little gate drive at mid-rail with body effect, and least of all after
the return edge, because PT falls with VDD. In a 700 ns transient of the front
end at ss_cold the positive top of the network in preset fell 58 mV at the
return edge and recovered with a time constant of about 11 ns (4.5 ns after
the rising edge), so 2.9 mV were left between the tops when they were
released 39 ns later. During a train of steps the bias_probe review run read
-3.2 to -3.4 mV between the tops of the network about to be compared, against
0.1 mV without the step.

The supply_trace review run lands one step in one comparison and reads the
buses at every rising clock edge. The sample after the step read 3.29 mV
lower than the sample two periods before it.

The top reset devices are now W 2 on both sides. In the same transient the
tops are released 0.00 mV apart, supply_trace reads the sample after the step
0.10 mV low, bias_probe reads the tops within 0.04 mV of their level without
the step, and supply_slot moves the next slot by 0.09 mV after comparator A's
step and 0.38 mV after comparator B's. Comparator B's own slot still moves
1.31 mV, which is taken within the comparison. The previous_symbol review run
at ss_cold gives 0.02 mV for both comparators with the wider reset.

All figures come from the schematic at ss_cold (signoff sim of the review
decks, and one transient of the front end run directly in ngspice).
