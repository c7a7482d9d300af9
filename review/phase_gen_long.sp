* phase_gen_long: network swaps of the phase generator alone over 2,000 periods, 1,000 at each time step

vdd vdd 0 {vdd}
.param periods=1001
.include review/phase_load.spice

* the two time steps of the whole-circuit decks, staircase and pattern
.control
save v(mux_a) v(clk)
tran 0.5n 100.1u
wrdata swaps.txt v(mux_a) v(clk)
reset
save v(mux_a) v(clk)
tran 1n 100.1u
set appendwrite
wrdata swaps.txt v(mux_a) v(clk)
unset appendwrite
.endc
.end
