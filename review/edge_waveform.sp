* edge_waveform: tail node and bus difference at the 100th clock edge, at the trim for +-15 mV

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.csparam slot_vdd_value = {vdd}

.control
let sar_target_a = 0.015
let sar_target_b = -0.015
source benches/lib/trim_search.ngs
echo "code_a = $&sar_code_a"
echo "code_b = $&sar_code_b"

alterparam d0 = 0.015
alterparam d1 = 0.015
alterparam d2 = 0.015
alterparam d3 = 0.015
reset
save v(xfe.clkc) v(xfe.busp) v(xfe.busn) v(xfe.xcmpa.tail) v(xfe.xcmpb.tail) v(xfe.sn_a) v(xfe.rn_a) v(xfe.sn_b) v(xfe.rn_b)
tran 0.5n 10.1u

* the 100th rising clkc edge, and the comparators' outputs against it
let half = slot_vdd_value / 2
let outputs_a = v(xfe.sn_a) * v(xfe.rn_a) / slot_vdd_value
let outputs_b = v(xfe.sn_b) * v(xfe.rn_b) / slot_vdd_value
let difference = v(xfe.busp) - v(xfe.busn)
let common = (v(xfe.busp) + v(xfe.busn)) / 2
meas tran edge when v(xfe.clkc)=$&half rise=100
let before = edge - 1e-9
let decided_a = 1
let decided_b = 1
meas tran decided_a when outputs_a=$&half fall=1 from=$&edge
meas tran decided_b when outputs_b=$&half fall=1 from=$&edge
let time_a = 1e9 * (decided_a - edge)
let time_b = 1e9 * (decided_b - edge)
echo "decision_a_ns = $&time_a"
echo "decision_b_ns = $&time_b"

* tail nodes ahead of the edge, their lowest point while integrating, and at 1.5 ns
meas tran tail_a_before find v(xfe.xcmpa.tail) at=$&before
meas tran tail_b_before find v(xfe.xcmpb.tail) at=$&before
let early = edge + 1.5e-9
meas tran tail_a_early find v(xfe.xcmpa.tail) at=$&early
meas tran tail_b_early find v(xfe.xcmpb.tail) at=$&early
let tail_a_at = tail_a_before
let tail_b_at = tail_b_before
meas tran tail_a_at find v(xfe.xcmpa.tail) at=$&decided_a
meas tran tail_b_at find v(xfe.xcmpb.tail) at=$&decided_b
let tail_a_early_mv = 1000 * (tail_a_early - tail_a_before)
let tail_b_early_mv = 1000 * (tail_b_early - tail_b_before)
let tail_a_decision_mv = 1000 * (tail_a_at - tail_a_before)
let tail_b_decision_mv = 1000 * (tail_b_at - tail_b_before)
let tail_a_level_mv = 1000 * tail_a_before
let tail_b_level_mv = 1000 * tail_b_before
echo "tail_a_before_mv = $&tail_a_level_mv"
echo "tail_a_move_1p5ns_mv = $&tail_a_early_mv"
echo "tail_a_move_decision_mv = $&tail_a_decision_mv"
echo "tail_b_before_mv = $&tail_b_level_mv"
echo "tail_b_move_1p5ns_mv = $&tail_b_early_mv"
echo "tail_b_move_decision_mv = $&tail_b_decision_mv"

* bus difference and common-mode kick
meas tran difference_before find difference at=$&before
meas tran difference_early find difference at=$&early
meas tran difference_a find difference at=$&decided_a
meas tran difference_b find difference at=$&decided_b
meas tran common_before find common at=$&before
meas tran common_lowest min common from=$&edge to=$&decided_a
let bus_before_mv = 1000 * difference_before
let bus_early_mv = 1000 * difference_early
let bus_a_mv = 1000 * difference_a
let bus_b_mv = 1000 * difference_b
let kick_mv = 1000 * (common_lowest - common_before)
echo "bus_difference_before_mv = $&bus_before_mv"
echo "bus_difference_1p5ns_mv = $&bus_early_mv"
echo "bus_difference_decision_a_mv = $&bus_a_mv"
echo "bus_difference_decision_b_mv = $&bus_b_mv"
echo "bus_common_kick_mv = $&kick_mv"
.endc
.end
