Previous-symbol review run moved its held symbol
================================================

The previous_symbol review deck holds the preceding symbol of each comparator
in slots 0 and 2 by giving those slots no span, and bisects slots 1 and 3.
It built the spans from ngspice's vector(4), which holds 0, 1, 2 and 3 rather
than four zeros, so slot 2 was bisected over 2 V about its +-30 mV symbol.
From the second bisection run on, comparator B followed lines a few hundred
millivolts to a volt apart instead of a 30 mV symbol. Comparator A's slot 1
follows slot 0, which had no span, so its figure (2.69 mV at ss_cold) stands,
but comparator B's 0.42 mV does not. The spans now start from
vector(4) * 0, and every other vector in the threshold scripts is built the
same way.

The fault was found by reading the deck while it was moved to the staircase
lines. previous_symbol at ss_cold (schematic, make review) has not been run
again since.
