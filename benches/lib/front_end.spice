* front end with its bench sources: clock, reset and trim words
* supply, reference, lines, shifts and symbols are the deck's own

.include spice/pastrit_fe.spice

.param codea=128 codeb=128
.param clock_start=0 clock_periods=1e6 clock_high=50n reset_release=20n
.param clock_again=1 clock_again_periods=1 reset_again=1 reset_again_release=2

xfe vdd 0 linep linen vcm clk rstb
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7
+ qa qa_n qb qb_n deca decb ready pastrit_fe

* clock from a 50 ohm generator, rising at 50 ns, falling every 100 ns after that;
* a second burst, off by default, serves a second power-up in the same run
vclk clk_source clk_again pulse(0 {vdd} {clock_start+49.5n} 1n 1n {clock_high-1n} 100n {clock_periods})
vclk_again clk_again 0 pulse(0 {vdd} {clock_again+49.5n} 1n 1n {clock_high-1n} 100n {clock_again_periods})
rclk clk_source clk 50

* reset released before the first falling edge, and asserted again for a second power-up
vrst rstb_source 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd} {reset_again} {vdd}
+ {reset_again+1n} 0 {reset_again_release} 0 {reset_again_release+1n} {vdd})
rrst rstb_source rstb 1k

* trim words from the trim registers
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

* encoder inputs load the latches
cqa qa 0 3f
cqan qa_n 0 3f
cqb qb 0 3f
cqbn qb_n 0 3f
cdeca deca 0 3f
cdecb decb 0 3f
cready ready 0 3f
