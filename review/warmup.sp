* warmup: trimmed thresholds taken 0.5 us after the operating point and after 10 us of clocking

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let sar_target_a = 0.015
let sar_target_b = -0.015
let sar_warmup = 4
source benches/lib/trim_search.ngs
echo "code_a = $&sar_code_a"
echo "code_b = $&sar_code_b"
let centers = vector(4) * 0
let centers[0] = 0.015
let centers[1] = 0.015
let centers[2] = -0.015
let centers[3] = -0.015
let early = vector(4) * 0
let bench = vector(4) * 0
let settled = vector(4) * 0
let late = vector(4) * 0

* one bisection step a run, each run restarting from the operating point, so
* every decision falls 0.5 to 0.9 us after it
let th_center = centers + 0
let th_span = 0.008
let th_steps = 1
let th_warmup = 4
let step = 0
while step < 8
  source benches/lib/threshold.ngs
  let th_center = th_result + 0
  let th_span = th_span / 2
  let step = step + 1
end
let early = th_result + 0

* as the benches take it: four periods, then one staircase
let th_center = centers + 0
let th_span = 0.008
let th_steps = 8
let th_warmup = 4
source benches/lib/threshold.ngs
let bench = th_result + 0

* after 2 us of clocking, as the drift bench takes it
let th_center = centers + 0
let th_warmup = 20
source benches/lib/threshold.ngs
let settled = th_result + 0

* after 10 us of clocking
let th_center = centers + 0
let th_warmup = 100
source benches/lib/threshold.ngs
let late = th_result + 0

let early_a = 500 * (early[0] + early[1])
let early_b = 500 * (early[2] + early[3])
let bench_a = 500 * (bench[0] + bench[1])
let bench_b = 500 * (bench[2] + bench[3])
let settled_a = 500 * (settled[0] + settled[1])
let settled_b = 500 * (settled[2] + settled[3])
let late_a = 500 * (late[0] + late[1])
let late_b = 500 * (late[2] + late[3])
let change_early = max(abs(late_a - early_a), abs(late_b - early_b))
let change_bench = max(abs(late_a - bench_a), abs(late_b - bench_b))
echo "early_a_mv = $&early_a"
echo "early_b_mv = $&early_b"
echo "bench_a_mv = $&bench_a"
echo "bench_b_mv = $&bench_b"
echo "late_a_mv = $&late_a"
echo "late_b_mv = $&late_b"
echo "warmup_change_early_mv = $&change_early"
let change_settled = max(abs(late_a - settled_a), abs(late_b - settled_b))
echo "settled_a_mv = $&settled_a"
echo "settled_b_mv = $&settled_b"
echo "warmup_change_bench_mv = $&change_bench"
echo "warmup_change_settled_mv = $&change_settled"
.endc
.end
