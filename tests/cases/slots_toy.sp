* known-answer stand-in for the front end: two comparators with set thresholds through each network
.param vdd=1.8 clock_high=50n
.param codea=128 codeb=128
.param t0=7.3m t1=-12.1m t2=21.7m t3=-3.3m lsb=0.6m
.param qlow=0 qhigh=1.8 decided=1.8
* thresholds move with a common line shift (gain g) and with a supply step
* landing land into the comparison (gain k for each 10 ns)
.param step=0 land=0 shift_a=0 shift_b=0 step_a=0 step_b=0
.include benches/lib/slot_lines.spice

* trim words as the front end's bench sources give them
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vta0 ta0 0 {vdd*bit(codea, 0)}
vta1 ta1 0 {vdd*bit(codea, 1)}
vta2 ta2 0 {vdd*bit(codea, 2)}
vta3 ta3 0 {vdd*bit(codea, 3)}
vta4 ta4 0 {vdd*bit(codea, 4)}
vta5 ta5 0 {vdd*bit(codea, 5)}
vta6 ta6 0 {vdd*bit(codea, 6)}
vta7 ta7 0 {vdd*bit(codea, 7)}
vtb0 tb0 0 {vdd*bit(codeb, 0)}
vtb1 tb1 0 {vdd*bit(codeb, 1)}
vtb2 tb2 0 {vdd*bit(codeb, 2)}
vtb3 tb3 0 {vdd*bit(codeb, 3)}
vtb4 tb4 0 {vdd*bit(codeb, 4)}
vtb5 tb5 0 {vdd*bit(codeb, 5)}
vtb6 tb6 0 {vdd*bit(codeb, 6)}
vtb7 tb7 0 {vdd*bit(codeb, 7)}
bworda worda 0 v = (v(ta0) + 2*v(ta1) + 4*v(ta2) + 8*v(ta3) + 16*v(ta4) + 32*v(ta5) + 64*v(ta6) + 128*v(ta7)) / vdd
bwordb wordb 0 v = (v(tb0) + 2*v(tb1) + 4*v(tb2) + 8*v(tb3) + 16*v(tb4) + 32*v(tb5) + 64*v(tb6) + 128*v(tb7)) / vdd

* line difference and common shift at the sources; network B is compared in odd periods
bdiff diff 0 v = v(linep_source) - vdd - v(linen_source)
bshift common 0 v = (v(linep_source) - vdd + v(linen_source)) / 2
bnetwork network 0 v = floor(time/100n) - 2*floor(time/200n)
.func moved(g, k) {v(common)*g + step*k*land/10n}
bqa qa 0 v = v(diff) > (v(network) > 0.5 ? t0 : t1) + lsb*(v(worda) - 128) + moved(shift_a, step_a) ? qhigh : qlow
bqb qb 0 v = v(diff) > (v(network) > 0.5 ? t2 : t3) + lsb*(v(wordb) - 128) + moved(shift_b, step_b) ? qhigh : qlow
* decided 15 ns after each rising clock edge, reset at the falling edge
vdeca deca 0 pulse(0 {decided} 64.5n 1n 1n 34n 100n)
vdecb decb 0 pulse(0 {decided} 64.5n 1n 1n 34n 100n)
rqa qa 0 1meg
rqb qb 0 1meg
* clock, and the network select inside xfe, which swaps 5 ns after each falling edge
.param swap_delay=5n
vclk clk 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
.subckt select_toy ground
vmux mux_a ground pulse({vdd} 0 {99.5n+swap_delay} 1n 1n 99n 200n)
.ends
xfe 0 select_toy
.control
@RUN@
.endc
.end
