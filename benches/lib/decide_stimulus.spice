* clock and bus difference for the comparator alone

.param code=128 d_start=0 d_step=0 d_sign=0 settle=3u

* clock from a 50 ohm generator with 1 ns edges, integrating from 2 ns after each period starts
vclk clk_source 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)
rclk clk_source clkc 50

* the bus difference d steps once a period, 20 ns after the clock falls; d_sign makes
* a period's step alternate in sign, for the check at threshold +- 5 mV
.func period(t) {floor((t - 75n) / 100n) + 1}
.func alternate(t) {1 - 2*(period(t) - 2*floor(period(t)/2))}
.func difference(t) {t < settle ? d_start : d_start + d_step*period(t - settle) + d_sign*alternate(t)}
binp inp_source 0 v={vdd/2 + difference(time)/2}
binn inn_source 0 v={vdd/2 - difference(time)/2}

.csparam supply = {vdd}
.csparam warm = {settle}
