* supply_slot: thresholds at fixed trim words with a supply step in one slot's periods only

* the step has the supply_step bench's shape but repeats every fourth period,
* in the periods whose decisions feed slot step_slot of the staircase, so a
* shift taken within the comparison moves that slot alone and a shift carried
* between periods moves all four
.param step=0 land=10n back=42n step_slot=0
vdd vdd 0 pulse({vdd} {vdd+step} {150n+step_slot*100n+land-0.5n} 1n 1n {back-land-1n} 400n)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.param slot_code_a=176 slot_code_b=64
.csparam slot_code_a = {slot_code_a}
.csparam slot_code_b = {slot_code_b}

.control
let code_a = slot_code_a
let code_b = slot_code_b
alterparam codea = $&code_a
alterparam codeb = $&code_b
echo "codes $&code_a and $&code_b"
let centers = vector(4) * 0
let centers[0] = 0.0285
let centers[1] = 0.0285
let centers[2] = -0.0285
let centers[3] = -0.0285
let th_span = 0.012
let th_steps = 8
let th_warmup = 4

let th_center = centers + 0
source benches/lib/threshold.ngs
let quiet = th_result + 0

setplot const
let moved = vector(8) * 0
let which = 0
while which < 2
  let slot_step = 2 * which
  alterparam step_slot = $&slot_step
  alterparam step = 0.1
  let th_center = centers + 0
  source benches/lib/threshold.ngs
  setplot const
  let k = 0
  while k < 4
    let moved[4 * which + k] = 1000 * (th_result[k] - quiet[k])
    let k = k + 1
  end
  let m0 = moved[4 * which]
  let m1 = moved[4 * which + 1]
  let m2 = moved[4 * which + 2]
  let m3 = moved[4 * which + 3]
  echo "step in slot $&slot_step periods: slots 0 to 3 move $&m0 $&m1 $&m2 $&m3 mV"
  let which = which + 1
end
let q0 = 1000 * quiet[0]
let q1 = 1000 * quiet[1]
let q2 = 1000 * quiet[2]
let q3 = 1000 * quiet[3]
echo "quiet thresholds $&q0 $&q1 $&q2 $&q3 mV"
let own_move_mv = max(abs(moved[0]), abs(moved[6]))
let other_move_mv = max(max(abs(moved[1]), abs(moved[2])), abs(moved[3]))
let other_move_mv = max(other_move_mv, max(max(abs(moved[4]), abs(moved[5])), abs(moved[7])))
echo "own_move_mv = $&own_move_mv"
echo "other_move_mv = $&other_move_mv"
.endc
.end
