* phase generator with both sampling networks and the comparators' gates as its load

vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 200
rlinep vdd linep 1k
rlinen linen 0 1k

* clock and reset as in the whole-circuit benches
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n {periods})
rclk clk_source clk 50
vrst rstb_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rstb_source rstb 1k

xphase vdd 0 clk rstb clkc pt_a pt_a_n pb_a pb_a_n trk_a trk_a_n mux_a mux_a_n
+ pt_b pt_b_n pb_b pb_b_n trk_b trk_b_n mux_b mux_b_n phase_gen
xneta vdd 0 linep linen vcm busp busn pt_a pt_a_n pb_a pb_a_n trk_a trk_a_n mux_a mux_a_n sample_net
xnetb vdd 0 linep linen vcm busp busn pt_b pt_b_n pb_b pb_b_n trk_b trk_b_n mux_b mux_b_n sample_net

* buses with the wiring and both comparators' input gates; clkc with its wiring and
* both comparators' clock gates, about 2.2 um2 each
cbusp busp 0 20f
cbusn busn 0 20f
cclkc clkc 0 50f
