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
let shift = 0

* trimmed to the +-28.5 mV that a die 3 sigma off target needs; the shift grows
* with the injected current, and a +-15 mV trim moved less at every corner
let ss_target_a = 0.0285
let ss_target_b = -0.0285
source benches/lib/supply_step.ngs
let shift = ss_move
echo "shift_mv = $&shift"
.endc
.end
