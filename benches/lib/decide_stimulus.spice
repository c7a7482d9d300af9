* clock and bus difference for the comparator alone

.param code=128 settle=3u

* clock from a 50 ohm generator with 1 ns edges, integrating from 2 ns after each period starts
vclk clk_source 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)
rclk clk_source clkc 50

* the bus difference takes its next level 20 ns after the clock falls; two level
* sources take turns, so a script loads the one that is not driving
vturn turn 0 pulse(0 1 74.5n 1n 1n 99n 200n)
vlevel_even level_even 0 0
vlevel_odd level_odd 0 0
binp inp_source 0 v = {vdd/2} + (v(level_even) + (v(level_odd) - v(level_even)) * v(turn)) / 2
binn inn_source 0 v = {vdd/2} - (v(level_even) + (v(level_odd) - v(level_even)) * v(turn)) / 2

.csparam supply = {vdd}
.csparam warm = {settle}
