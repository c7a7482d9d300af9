* duty: mid-code thresholds with the clock at 40 % and 60 % duty

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let th_center = vector(4) * 0
let th_span = 0.02
let th_steps = 12
let th_warmup = 4
let short = vector(4)
alterparam clock_high = 40n
source benches/lib/threshold.ngs
let short[0] = th_result0
let short[1] = th_result1
let short[2] = th_result2
let short[3] = th_result3
alterparam clock_high = 60n
source benches/lib/threshold.ngs
let change_a = 500 * abs(th_result0 + th_result1 - short[0] - short[1])
let change_b = 500 * abs(th_result2 + th_result3 - short[2] - short[3])
echo "duty_change_a_mv = $&change_a"
echo "duty_change_b_mv = $&change_b"
let change = max(change_a, change_b)
echo "duty_change_mv = $&change"
.endc
.end
