* power_up: whole front end powered up with the clock running

* at ff_hot an operating point with every source at zero left the first time
* step unsolvable, so the run starts from all nodes at ground (uic), and xmu
* damps the trapezoidal ringing of the long ramp steps
.option rshunt=1e12 xmu=0.4

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param codea=144 codeb=97

* whole front end, powered up over 2 us with the clock running from the start,
* no reset pulse, and the trim words and lines on the ramping supply; the run
* stops 3 us after the ramp, because the clocked front end costs about 35 s of
* CPU a microsecond
.include spice/pastrit_fe.spice
vdd vdd_source 0 pwl(0 0 2u {vdd})
rvdd vdd_source vdd 1
xfe vdd 0 linep linen vcm clk rstb
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7
+ qa qa_n qb qb_n deca decb ready pastrit_fe
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n 50)
rclk clk_source clk 50
rrst vdd rstb 1k
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 200
rlinep vdd linep 1k
rlinen linen 0 1k
eta0 ta0_source 0 vdd 0 {bit(codea, 0)}
eta1 ta1_source 0 vdd 0 {bit(codea, 1)}
eta2 ta2_source 0 vdd 0 {bit(codea, 2)}
eta3 ta3_source 0 vdd 0 {bit(codea, 3)}
eta4 ta4_source 0 vdd 0 {bit(codea, 4)}
eta5 ta5_source 0 vdd 0 {bit(codea, 5)}
eta6 ta6_source 0 vdd 0 {bit(codea, 6)}
eta7 ta7_source 0 vdd 0 {bit(codea, 7)}
etb0 tb0_source 0 vdd 0 {bit(codeb, 0)}
etb1 tb1_source 0 vdd 0 {bit(codeb, 1)}
etb2 tb2_source 0 vdd 0 {bit(codeb, 2)}
etb3 tb3_source 0 vdd 0 {bit(codeb, 3)}
etb4 tb4_source 0 vdd 0 {bit(codeb, 4)}
etb5 tb5_source 0 vdd 0 {bit(codeb, 5)}
etb6 tb6_source 0 vdd 0 {bit(codeb, 6)}
etb7 tb7_source 0 vdd 0 {bit(codeb, 7)}
rta0 ta0_source ta0 1k
rta1 ta1_source ta1 1k
rta2 ta2_source ta2 1k
rta3 ta3_source ta3 1k
rta4 ta4_source ta4 1k
rta5 ta5_source ta5 1k
rta6 ta6_source ta6 1k
rta7 ta7_source ta7 1k
rtb0 tb0_source tb0 1k
rtb1 tb1_source tb1 1k
rtb2 tb2_source tb2 1k
rtb3 tb3_source tb3 1k
rtb4 tb4_source tb4 1k
rtb5 tb5_source tb5 1k
rtb6 tb6_source tb6 1k
rtb7 tb7_source tb7 1k
cqa qa 0 3f
cqan qa_n 0 3f
cqb qb 0 3f
cqbn qb_n 0 3f
cdeca deca 0 3f
cdecb decb 0 3f
cready ready 0 3f

* slice current of comparator A, through a unit slice under a cascode; the clock
* kicks the slice gates every period, so the probe reads them through a 200 ns low-pass
rfilter_fe xfe.xcmpa.vs gate_fe 200k
cfilter_fe gate_fe 0 1p
vprobe_fe probe_fe 0 1
xcascode_fe probe_fe xfe.vbc unit_fe 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslice_fe unit_fe gate_fe 0 0 sky130_fd_pr__nfet_01v8 l=7.9 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference: a trim bias at full supply, started by a nodeset in its conducting state
vdd_reference vdd_reference_source 0 {vdd}
rvdd_reference vdd_reference_source vdd_reference 100
xreference vdd_reference 0 vbn_reference vbt_reference vbc_reference ready_reference trim_bias
.nodeset v(vbn_reference)=0.6 v(vbt_reference)=0.55 v(vbc_reference)=1.1
vprobe_reference probe_reference 0 1
xcascode_reference probe_reference vbc_reference unit_reference 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslice_reference unit_reference vbt_reference 0 0 sky130_fd_pr__nfet_01v8 l=7.9 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
save i(vprobe_fe) i(vprobe_reference) v(clk) v(rstb) v(qa) v(qa_n) v(qb) v(qb_n) v(deca) v(decb) v(ready) v(xfe.mux_a)
tran 2n 5u 0 10n uic
wrdata swaps.txt v(xfe.mux_a) v(clk)
let trim = -i(vprobe_fe)
let trim_reference = -i(vprobe_reference)
wrdata power_up.txt trim trim_reference
* the post step replays the encoder on its inputs
wrdata encoder_inputs.txt v(clk) v(rstb) v(qa) v(qa_n) v(qb) v(qb_n) v(deca) v(decb) v(ready)
.endc
.end
