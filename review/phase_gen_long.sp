* phase_gen_long: network swaps of the phase generator alone over 2,000 periods

vdd vdd 0 {vdd}
.param periods=2001
.include review/phase_load.spice

* the longest step of the pattern and staircase transients is 0.5 ns; 1 ns is
* the step at which the kit's flop missed toggles
.control
save v(mux_a) v(clk)
tran 1n 200.1u
wrdata swaps.txt v(mux_a) v(clk)
.endc
.end
