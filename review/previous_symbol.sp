* previous_symbol: threshold after a -30 mV and after a +30 mV symbol

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
* slots 0 and 2 hold the preceding symbols, slots 1 and 3 are bisected through
* network A: comparator A in slot 1, comparator B in slot 3
let th_center = vector(4) * 0
let th_span = vector(4) * 0
let th_span[1] = 0.02
let th_span[3] = 0.02
let th_steps = 12
let th_warmup = 4
let after = vector(4)
let prior = 0.03
let round = 0
while round < 2
  let th_center[0] = -prior
  let th_center[2] = prior
  source benches/lib/threshold.ngs
  if round < 0.5
    let after[0] = th_result1
    let after[1] = th_result3
  else
    let after[2] = th_result3
    let after[3] = th_result1
  end
  let prior = -prior
  let round = round + 1
end
* after[0] and after[3] are comparator A after -30 and +30 mV; after[1] and after[2] comparator B after +30 and -30 mV
let change_a = 1000 * abs(after[0] - after[3])
let change_b = 1000 * abs(after[1] - after[2])
echo "previous_change_a_mv = $&change_a"
echo "previous_change_b_mv = $&change_b"
let change = max(change_a, change_b)
echo "previous_change_mv = $&change"
.endc
.end
