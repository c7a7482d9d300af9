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
save v(xfe.xcmpa.dp) v(xfe.xcmpa.dn) v(xfe.xcmpb.dp) v(xfe.xcmpb.dn)
tran 0.5n 10.1u

let edge_count = 100
source review/edge_measure.ngs
.endc
.end
