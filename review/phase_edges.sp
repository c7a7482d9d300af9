* phase_edges: phase generator edges after the falling clock edges, both networks on its outputs

vdd vdd 0 {vdd}
.param periods=5
.include review/phase_load.spice

.csparam half = {vdd/2}

.control
save v(clk) v(clkc) v(mux_a) v(mux_b) v(trk_a) v(trk_b) v(pt_a) v(pt_b) v(pb_a) v(pb_b)
tran 0.1n 420n

* a compared, then b, then a again: edges after the falling clock edges at 100, 200 and 300 ns
let signals = 0
foreach start 100e-9 200e-9 300e-9
  let from = $start - 5e-9
  let ns = 1e9 * $start
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&from
  foreach node clkc mux_a mux_b trk_a trk_b pt_a pt_b pb_a pb_b
    meas tran edge when v($node)=$&half cross=1 from=$&clock_fall
    let after = 1e9 * (edge - clock_fall)
    echo "$node after falling edge $&ns ns: $&after ns"
  end
end
meas tran clkc_rise when v(clkc)=$&half rise=2
let clkc_rise_ns = 1e9 * (clkc_rise - 150e-9)
echo "clkc_rise_after_clock_ns = $&clkc_rise_ns"
.endc
.end
