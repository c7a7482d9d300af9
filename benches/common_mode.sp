* common_mode: threshold shift with both lines moved together by up to 200 mV

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let shift = 0
let bus_p = vector(2)
let bus_n = vector(2)
let bus_top = 0
let alpha_p = 0
let alpha_n = 0
let alpha_difference = 0
let cm_index = 0
let cm_shift = 0

* trimmed to the +-28.5 mV that a die 3 sigma off target needs; the shift grows
* with the injected current, and a +-15 mV trim moved less at every corner
let cm_target_a = 0.0285
let cm_target_b = -0.0285
source benches/lib/common_mode.ngs
let shift = cm_move
echo "shift_mv = $&shift"

* sampling gain of each side and bus settling, from the shift alone
let cm_index = 0
while cm_index < 2
  let cm_shift = 0.4 * cm_index - 0.2
  alterparam shift = $&cm_shift
  reset
  tran 0.2n 200n
  source benches/lib/swaps.ngs
  * read just ahead of the clock edge, before the comparators kick the buses
  let clock_low = 0.1 * slot_vdd
  meas tran edge when v(xfe.clkc)=$&clock_low rise=2
  let ahead = edge - 0.2e-9
  meas tran at_busp find v(xfe.busp) at=$&ahead
  meas tran at_busn find v(xfe.busn) at=$&ahead
  meas tran at_topp find v(xfe.xnetb.topp) at=$&ahead
  meas tran at_topn find v(xfe.xnetb.topn) at=$&ahead
  let bus_p[cm_index] = at_busp
  let bus_n[cm_index] = at_busn
  let bus_top = max(bus_top, 1000 * abs(at_busp - at_topp))
  let bus_top = max(bus_top, 1000 * abs(at_busn - at_topn))
  let cm_index = cm_index + 1
end
let alpha_p = (bus_p[1] - bus_p[0]) / 0.4
let alpha_n = (bus_n[1] - bus_n[0]) / 0.4
let alpha_difference = 100 * (alpha_p - alpha_n) / alpha_n
echo "alpha_p = $&alpha_p"
echo "alpha_n = $&alpha_n"
echo "alpha_difference_pct = $&alpha_difference"
echo "bus_minus_top_mv = $&bus_top"
.endc
.end
