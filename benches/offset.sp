* offset: untrimmed thresholds at mid-code through both networks

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let th_center = vector(4) * 0
let th_span = 0.016
let th_steps = 5
let th_warmup = 4
source benches/lib/threshold.ngs

let offset_a = 1000 * (th_result0 + th_result1) / 2
let offset_b = 1000 * (th_result2 + th_result3) / 2
let networks_a = 1000 * (th_result1 - th_result0)
let networks_b = 1000 * (th_result3 - th_result2)
echo "offset_a_mv = $&offset_a"
echo "offset_b_mv = $&offset_b"
echo "network_difference_a_mv = $&networks_a"
echo "network_difference_b_mv = $&networks_b"
.endc
.end
