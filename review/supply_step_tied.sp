* supply_step_tied: the supply step with the positive line tied to the VDD pin

* the hazard that the supply_step bench avoids: a line that rides on the
* stepped VDD pin carries the step into the tops as signal; the step lands
* 20 ns before the comparison, after the tops are released
.param step=0 land=-20n
vdd vdd 0 pulse({vdd} {vdd+step} {50n+land-0.5n} 1n 1n {49n-land} 100n)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice

* the staircase's lines, with LINEP referred to the VDD pin
vturn turn 0 pulse(0 1 99.5n 1n 1n 99n 200n)
vlevelp_even levelp_even 0 0
vlevelp_odd levelp_odd 0 0
vleveln_even leveln_even 0 0
vleveln_odd leveln_odd 0 0
blinep linep_source vdd v = v(levelp_even) + (v(levelp_odd) - v(levelp_even)) * v(turn)
rlinep linep_source linep 1k
blinen linen_source 0 v = v(leveln_even) + (v(leveln_odd) - v(leveln_even)) * v(turn)
rlinen linen_source linen 1k
.csparam slot_vdd = {vdd}
.csparam slot_read_delay = {clock_high + 45n}

.control
let th_center = vector(4) * 0
let th_span = 0.15
let th_steps = 11
let th_warmup = 4
let quiet = vector(4)
source benches/lib/threshold.ngs
let quiet[0] = th_result0
let quiet[2] = th_result2
alterparam step = 0.1
source benches/lib/threshold.ngs
let moved_a = 1000 * abs(th_result0 - quiet[0])
let moved_b = 1000 * abs(th_result2 - quiet[2])
echo "tied_shift_a_mv = $&moved_a"
echo "tied_shift_b_mv = $&moved_b"
.endc
.end
