* startup: bias start-up after supply ramps

* every node starts at ground with the supply off, and at ff_hot the first
* time points fail to converge unless each node has a weak path to ground; the
* long steps of the ramps leave the probe currents ringing under the plain
* trapezoidal rule, which xmu damps
.option rshunt=1e12 xmu=0.4

* trim bias with both comparators on its outputs, held in reset; ramps of 1 us,
* then 1 us after a 3 us power-down, then 100 us
vddb vddb_source 0 pwl(0 0 1u {vdd} 11u {vdd} 12u 0 15u 0 16u {vdd} 26u {vdd} 27u 0
+ 30u 0 130u {vdd})
rvddb vddb_source vddb 1
xbias vddb 0 vbn_bias vbt_bias vbc_bias ready_bias trim_bias
cready_bias ready_bias 0 3f
evcm_bias vcm_bias_source 0 vddb 0 0.5
rvcm_bias vcm_bias_source vcm_bias 200
rbusp vcm_bias busp_bias 1k
rbusn vcm_bias busn_bias 1k
rclkc clkc_bias 0 1k
xcmpa vddb 0 busp_bias busn_bias clkc_bias vcm_bias vbn_bias vbt_bias vbc_bias
+ 0 0 0 0 0 0 0 0 sn_a rn_a comparator
xcmpb vddb 0 busp_bias busn_bias clkc_bias vcm_bias vbn_bias vbt_bias vbc_bias
+ 0 0 0 0 0 0 0 0 sn_b rn_b comparator

* tail and slice currents of comparator A, through one tail finger and one unit slice
vprobe_tail probe_tail 0 0.6
xtail probe_tail xcmpa.nb 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_trim probe_trim 0 1
xcascode probe_trim vbc_bias unit 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslice unit xcmpa.vs 0 0 sky130_fd_pr__nfet_01v8 l=7.9 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference: a second bias at full supply, started by a nodeset in its
* conducting state, so a bias that never starts cannot pass as settled
vdd_reference vdd_reference_source 0 {vdd}
rvdd_reference vdd_reference_source vdd_reference 100
xreference vdd_reference 0 vbn_reference vbt_reference vbc_reference ready_reference trim_bias
.nodeset v(vbn_reference)=0.6 v(vbt_reference)=0.55 v(vbc_reference)=1.1
vprobe_tail_reference probe_tail_reference 0 0.6
xtail_reference probe_tail_reference vbn_reference 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_trim_reference probe_trim_reference 0 1
xcascode_reference probe_trim_reference vbc_reference unit_reference 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslice_reference unit_reference vbt_reference 0 0 sky130_fd_pr__nfet_01v8 l=7.9 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
save v(ready_bias) i(vprobe_tail) i(vprobe_trim) i(vprobe_tail_reference) i(vprobe_trim_reference)
tran 2n 140u 0 100n
let tail = -i(vprobe_tail)
let trim = -i(vprobe_trim)
let tail_reference = -i(vprobe_tail_reference)
let trim_reference = -i(vprobe_trim_reference)
wrdata startup_bias.txt tail trim tail_reference trim_reference v(ready_bias)
.endc
.end
