* power: supply and reference power over 20 periods of symbols

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice

* 22 symbols of +-30 mV and 0, edges on the falling clock edges
.param amp=30m
.func line_p(d) {vdd + d/2}
.func line_n(d) {-d/2}
vlinep linep_source 0 pwl(0 {line_p(1*amp)}
+ 99.5n {line_p(1*amp)} 100.5n {line_p(0*amp)}
+ 199.5n {line_p(0*amp)} 200.5n {line_p(-1*amp)}
+ 299.5n {line_p(-1*amp)} 300.5n {line_p(-1*amp)}
+ 399.5n {line_p(-1*amp)} 400.5n {line_p(1*amp)}
+ 499.5n {line_p(1*amp)} 500.5n {line_p(0*amp)}
+ 599.5n {line_p(0*amp)} 600.5n {line_p(0*amp)}
+ 699.5n {line_p(0*amp)} 700.5n {line_p(1*amp)}
+ 799.5n {line_p(1*amp)} 800.5n {line_p(-1*amp)}
+ 899.5n {line_p(-1*amp)} 900.5n {line_p(1*amp)}
+ 999.5n {line_p(1*amp)} 1000.5n {line_p(1*amp)}
+ 1099.5n {line_p(1*amp)} 1100.5n {line_p(0*amp)}
+ 1199.5n {line_p(0*amp)} 1200.5n {line_p(-1*amp)}
+ 1299.5n {line_p(-1*amp)} 1300.5n {line_p(0*amp)}
+ 1399.5n {line_p(0*amp)} 1400.5n {line_p(1*amp)}
+ 1499.5n {line_p(1*amp)} 1500.5n {line_p(-1*amp)}
+ 1599.5n {line_p(-1*amp)} 1600.5n {line_p(0*amp)}
+ 1699.5n {line_p(0*amp)} 1700.5n {line_p(-1*amp)}
+ 1799.5n {line_p(-1*amp)} 1800.5n {line_p(1*amp)}
+ 1899.5n {line_p(1*amp)} 1900.5n {line_p(0*amp)}
+ 1999.5n {line_p(0*amp)} 2000.5n {line_p(1*amp)}
+ 2099.5n {line_p(1*amp)} 2100.5n {line_p(-1*amp)})
rlinep linep_source linep 1k
vlinen linen_source 0 pwl(0 {line_n(1*amp)}
+ 99.5n {line_n(1*amp)} 100.5n {line_n(0*amp)}
+ 199.5n {line_n(0*amp)} 200.5n {line_n(-1*amp)}
+ 299.5n {line_n(-1*amp)} 300.5n {line_n(-1*amp)}
+ 399.5n {line_n(-1*amp)} 400.5n {line_n(1*amp)}
+ 499.5n {line_n(1*amp)} 500.5n {line_n(0*amp)}
+ 599.5n {line_n(0*amp)} 600.5n {line_n(0*amp)}
+ 699.5n {line_n(0*amp)} 700.5n {line_n(1*amp)}
+ 799.5n {line_n(1*amp)} 800.5n {line_n(-1*amp)}
+ 899.5n {line_n(-1*amp)} 900.5n {line_n(1*amp)}
+ 999.5n {line_n(1*amp)} 1000.5n {line_n(1*amp)}
+ 1099.5n {line_n(1*amp)} 1100.5n {line_n(0*amp)}
+ 1199.5n {line_n(0*amp)} 1200.5n {line_n(-1*amp)}
+ 1299.5n {line_n(-1*amp)} 1300.5n {line_n(0*amp)}
+ 1399.5n {line_n(0*amp)} 1400.5n {line_n(1*amp)}
+ 1499.5n {line_n(1*amp)} 1500.5n {line_n(-1*amp)}
+ 1599.5n {line_n(-1*amp)} 1600.5n {line_n(0*amp)}
+ 1699.5n {line_n(0*amp)} 1700.5n {line_n(-1*amp)}
+ 1799.5n {line_n(-1*amp)} 1800.5n {line_n(1*amp)}
+ 1899.5n {line_n(1*amp)} 1900.5n {line_n(0*amp)}
+ 1999.5n {line_n(0*amp)} 2000.5n {line_n(1*amp)}
+ 2099.5n {line_n(1*amp)} 2100.5n {line_n(-1*amp)})
rlinen linen_source linen 1k

.csparam vdd_value = {vdd}

.control
save i(vdd) i(vvcm) v(vcm_source) v(xfe.mux_a) v(clk)
tran 0.2n 2300n
source benches/lib/swaps.ngs
let supply_power = -i(vdd) * vdd_value
let reference_power = abs(v(vcm_source) * i(vvcm))
meas tran supply_uw avg supply_power from=300n to=2300n
meas tran reference_uw avg reference_power from=300n to=2300n
let total = 1e6 * (supply_uw + reference_uw)
let energy = total / 10
let supply_part = 1e6 * supply_uw
let reference_part = 1e6 * reference_uw
echo "supply_power_uw = $&supply_part"
echo "reference_power_uw = $&reference_part"
echo "power_uw = $&total"
echo "energy_pj = $&energy"
.endc
.end
