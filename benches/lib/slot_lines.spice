* lines for the staircase scripts: each line takes the level of the next period
* with a 1 ns edge on every falling clock edge, and shift moves both lines together
* two sets of levels take turns, so a script loads the set that is not driving

.param shift=0
vturn turn 0 pulse(0 1 99.5n 1n 1n 99n 200n)
vlevelp_even levelp_even 0 0
vlevelp_odd levelp_odd 0 0
vleveln_even leveln_even 0 0
vleveln_odd leveln_odd 0 0
blinep linep_source 0 v = {vdd + shift} + v(levelp_even) + (v(levelp_odd) - v(levelp_even)) * v(turn)
rlinep linep_source linep 1k
blinen linen_source 0 v = {shift} + v(leveln_even) + (v(leveln_odd) - v(leveln_even)) * v(turn)
rlinen linen_source linen 1k

.csparam slot_vdd = {vdd}
* decisions are read 5 ns before the falling clock edge that ends each period
.csparam slot_read_delay = {clock_high + 45n}
