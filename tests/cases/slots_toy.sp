* known-answer stand-in for the front end: four slots with set thresholds
.param d0=0 d1=0 d2=0 d3=0
.param codea=128 codeb=128
.param t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m lsb=0.6m
.param qlow=0 qhigh=1.8 decided=1.8
* threshold moves with a common line shift (gain g) and with a supply step
* landing land into the comparison (gain k for each 10 ns)
.param shift=0 step=0 land=0 shift_a=0 shift_b=0 step_a=0 step_b=0
.func moved(g, k) {shift*g + step*k*land/10n}
.func above(d, t, code, g, k) {d > t + lsb*(code - 128) + moved(g, k) ? qhigh : qlow}
vclk clk 0 pulse(0 1.8 49.5n 1n 1n 49n 100n)
bqa qa 0 v = time < 250n ? above(d0, t0, codea, shift_a, step_a) : above(d1, t1, codea, shift_a, step_a)
bqb qb 0 v = time < 450n ? above(d2, t2, codeb, shift_b, step_b) : above(d3, t3, codeb, shift_b, step_b)
vdeca deca 0 {decided}
vdecb decb 0 {decided}
rqa qa 0 1meg
rqb qb 0 1meg
.control
let slot_vdd = 1.8
let slot_read_delay = 95e-9
@RUN@
.endc
.end
