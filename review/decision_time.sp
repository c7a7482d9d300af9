* decision_time: comparator decision time with 5 mV overdrive at codes 0, 128 and 255

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let codes = vector(3)
let codes[0] = 0
let codes[1] = 128
let codes[2] = 255
let th_center = vector(4) * 0
let th_span = 0.2
let th_steps = 11
let th_warmup = 4
let half = slot_vdd / 2
let slowest = 0
let index = 0
let code = 0
let overdrive = 0.005
let sign = 0
let line_a = 0
let line_b = 0
let time_a = 0
let time_b = 0
while index < 3
  let code = codes[index]
  alterparam codea = $&code
  alterparam codeb = $&code
  source benches/lib/threshold.ngs
  let sign = -1
  while sign < 2
    * comparator A through network B in the second period, then comparator B
    let line_a = th_result0 + sign * overdrive
    let line_b = th_result2 + sign * overdrive
    reset
    let slot_level = line_a
    let slot_period = 0
    source benches/lib/slot_level.ngs
    let slot_period = 1
    source benches/lib/slot_level.ngs
    tran 0.1n 200n
    let outputs_a = v(xfe.sn_a) * v(xfe.rn_a) / slot_vdd
    meas tran edge_a when v(xfe.clkc)=$&half rise=2
    * a failed measure keeps its old value, so an undecided comparator reads as 1 s
    let out_a = 1
    meas tran out_a when outputs_a=$&half fall=1 from=$&edge_a
    reset
    let slot_level = line_b
    let slot_period = 0
    source benches/lib/slot_level.ngs
    let slot_period = 1
    source benches/lib/slot_level.ngs
    tran 0.1n 200n
    let outputs_b = v(xfe.sn_b) * v(xfe.rn_b) / slot_vdd
    meas tran edge_b when v(xfe.clkc)=$&half rise=2
    let out_b = 1
    meas tran out_b when outputs_b=$&half fall=1 from=$&edge_b
    let time_a = 1e9 * (out_a - edge_a)
    let time_b = 1e9 * (out_b - edge_b)
    echo "code $&code overdrive $&sign x 5 mV: comparator A $&time_a ns, comparator B $&time_b ns"
    let slowest = max(slowest, max(time_a, time_b))
    let sign = sign + 2
  end
  let index = index + 1
end
echo "decision_time_ns = $&slowest"
.endc
.end
