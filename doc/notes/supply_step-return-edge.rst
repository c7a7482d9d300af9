Supply-step bench disturbs the next sample at ss_cold
=====================================================

The supply_step bench raises VDD by 100 mV at the landing time in every clock
period and drops it back at the falling clock edge, so every compared sample
follows a falling VDD edge in the preparation of its own network. At ss_cold
the phase sequence is stretched and that edge lands while the next network is
being preset and released: with a 15 mV line difference and codes 137 and 113,
the buses carried 6.5 mV ahead of the comparison instead of the 13.2 mV seen
without the step. The row's 7.52 mV at ss_cold is therefore not the landing
alone. The fix is in the bench: drop the step back within the same comparison,
after the decision and before the falling edge, so that the other network sees
it only while its tops are held. It is not made yet, and the row stays open.

The figures come from one slot of the front end on the schematic at ss_cold
(signoff sim), with and without the step.
