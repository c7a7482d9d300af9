* supply_step_tied: the supply step with the positive line tied to the VDD pin

* the hazard that the supply_step bench avoids: a line that rides on the
* stepped VDD pin carries the step into the tops as signal; the step lands
* 20 ns before the comparison, after the tops are released
.param step=0 land=-20n
vdd vdd 0 pulse({vdd} {vdd+step} {50n+land-0.5n} 1n 1n {49n-land} 100n)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice

.param d0=0 d1=0 d2=0 d3=0
.func line_n(d) {-d/2}
vlinep linep_source vdd pwl(0 {d0/2} 199.5n {d0/2} 200.5n {d1/2}
+ 299.5n {d1/2} 300.5n {d2/2} 399.5n {d2/2} 400.5n {d3/2})
rlinep linep_source linep 1k
vlinen linen_source 0 pwl(0 {line_n(d0)} 199.5n {line_n(d0)} 200.5n {line_n(d1)}
+ 299.5n {line_n(d1)} 300.5n {line_n(d2)} 399.5n {line_n(d2)} 400.5n {line_n(d3)})
rlinen linen_source linen 1k
.csparam slot_vdd = {vdd}
.csparam slot_read_delay = {clock_high + 45n}

.control
let th_center = vector(4) * 0
let th_span = 0.15
let th_steps = 11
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
