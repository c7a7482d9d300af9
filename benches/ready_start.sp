* ready_start: READY after a supply ramp, with the trim bias loaded as in the front end

* every node starts at ground with the supply off, as in the start-up bench
.option rshunt=1e12 xmu=0.4

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param codea=159 codeb=95

* supply ramp of 1 us from zero, no initial condition, then 29 us for READY
vdd vdd_source 0 pwl(0 0 1u {vdd})
rvdd vdd_source vdd 1
xbias vdd 0 vbn vbt vbc ready trim_bias
cready ready 0 3f

* 10 MHz clock on the comparators, from a source that follows the supply
vclk clk_unit 0 pulse(0 1 49.5n 1n 1n 49n 100n)
bclk clkc_source 0 v=v(vdd)*v(clk_unit)
rclk clkc_source clkc 1k

* both comparators on the bias, their buses held at vcm
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 200
rbusp vcm busp 1k
rbusn vcm busn 1k
xcmpa vdd 0 busp busn clkc vcm vbn vbt vbc ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 sn_a rn_a comparator
xcmpb vdd 0 busp busn clkc vcm vbn vbt vbc tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 sn_b rn_b comparator
xlata vdd 0 sn_a rn_a qa qa_n deca sr_latch
xlatb vdd 0 sn_b rn_b qb qb_n decb sr_latch

* trim words of the typical pattern run
eta0 ta0 0 vdd 0 {bit(codea, 0)}
eta1 ta1 0 vdd 0 {bit(codea, 1)}
eta2 ta2 0 vdd 0 {bit(codea, 2)}
eta3 ta3 0 vdd 0 {bit(codea, 3)}
eta4 ta4 0 vdd 0 {bit(codea, 4)}
eta5 ta5 0 vdd 0 {bit(codea, 5)}
eta6 ta6 0 vdd 0 {bit(codea, 6)}
eta7 ta7 0 vdd 0 {bit(codea, 7)}
etb0 tb0 0 vdd 0 {bit(codeb, 0)}
etb1 tb1 0 vdd 0 {bit(codeb, 1)}
etb2 tb2 0 vdd 0 {bit(codeb, 2)}
etb3 tb3 0 vdd 0 {bit(codeb, 3)}
etb4 tb4 0 vdd 0 {bit(codeb, 4)}
etb5 tb5 0 vdd 0 {bit(codeb, 5)}
etb6 tb6 0 vdd 0 {bit(codeb, 6)}
etb7 tb7 0 vdd 0 {bit(codeb, 7)}

* wire loads of the level above
cclkc clkc 0 8f
cbusp busp 0 12f
cbusn busn 0 12f
cvbn vbn 0 6f
cvbt vbt 0 6f
cvbc vbc 0 6f
cvcm vcm 0 10f
cqa qa 0 3f
cqan qa_n 0 3f
cqb qb 0 3f
cqbn qb_n 0 3f
cdeca deca 0 3f
cdecb decb 0 3f

.control
save v(vdd) v(ready) v(xbias.trim) v(xbias.casc) v(xbias.slow) v(xbias.su) v(xbias.td)
tran 2n 30u 0 10n
wrdata ready_start.txt v(vdd) v(ready) v(xbias.trim) v(xbias.casc) v(xbias.slow) v(xbias.su) v(xbias.td)
.endc
.end
