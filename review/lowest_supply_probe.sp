* lowest_supply_probe: bus difference, latch reads and bias levels at two fixed line differences, with the trim words of the 1.8 V trim at tt

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
alterparam codea = 159
alterparam codeb = 95
reset

* even periods +22 mV, above A's trimmed threshold; odd periods -10 mV, above B's
alter vlevelp_even dc = 0.011
alter vleveln_even dc = -0.011
alter vlevelp_odd dc = -0.005
alter vleveln_odd dc = 0.005
save v(qa) v(qb) v(xfe.busp) v(xfe.busn) v(xfe.vbn) v(xfe.vbt) v(xfe.vbc) v(ready) v(linep_source) v(linen_source) v(vdd)
tran 0.2n 1u

let bus = v(xfe.busp) - v(xfe.busn)
let line = v(linep_source) - v(vdd) - v(linen_source)
meas tran line_even find line at=850n
meas tran line_odd find line at=950n
meas tran bus_even find bus at=850n
meas tran bus_odd find bus at=950n
meas tran bus_common find v(xfe.busp) at=850n
meas tran qa_even find v(qa) at=895n
meas tran qb_even find v(qb) at=895n
meas tran qa_odd find v(qa) at=995n
meas tran qb_odd find v(qb) at=995n
meas tran vbn avg v(xfe.vbn) from=800n to=1u
meas tran vbt avg v(xfe.vbt) from=800n to=1u
meas tran vbc avg v(xfe.vbc) from=800n to=1u
meas tran ready_end find v(ready) at=1u
let line_even_mv = 1e3 * line_even
let line_odd_mv = 1e3 * line_odd
let bus_even_mv = 1e3 * bus_even
let bus_odd_mv = 1e3 * bus_odd
echo "line_even_mv = $&line_even_mv"
echo "line_odd_mv = $&line_odd_mv"
echo "bus_even_mv = $&bus_even_mv"
echo "bus_odd_mv = $&bus_odd_mv"
.endc
.end
