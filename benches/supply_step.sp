* supply_step: threshold shift from a 100 mV VDD step landing in the comparison

* the step rises with a 1 ns edge land after each rising clock edge and falls
* back 42 ns after it, after the decision and 8 ns ahead of the falling edge,
* so the other network sees the step only while its tops are held at VCM
.param step=0 land=2.5n back=42n
vdd vdd 0 pulse({vdd} {vdd+step} {50n+land-0.5n} 1n 1n {back-land-1n} 100n)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let move_15 = 0
let move_28 = 0
let shift = 0
let ss_target_a = 0.015
let ss_target_b = -0.015
source benches/lib/supply_step.ngs
let move_15 = ss_move
let ss_target_a = 0.0285
let ss_target_b = -0.0285
source benches/lib/supply_step.ngs
let move_28 = ss_move
let shift = max(move_15, move_28)
echo "shift_15_mv = $&move_15"
echo "shift_28_mv = $&move_28"
echo "shift_mv = $&shift"
.endc
.end
