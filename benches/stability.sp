* stability: loop gain of the trim bias's vgs/r loop, both comparators as its load

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
xbias vdd 0 vbn vbt vbc ready trim_bias
cready ready 0 3f
.nodeset v(vbn)=0.6 v(vbt)=0.55 v(vbc)=1.1 v(xbias.vx)=0.3 v(xbias.dx)=0.8

* both comparators in reset, so the slice gates hang on vbt
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 200
rbusp vcm busp 1k
rbusn vcm busn 1k
rclkc clkc 0 1k
xcmpa vdd 0 busp busn clkc vcm vbn vbt vbc 0 0 0 0 0 0 0 0 sn_a rn_a comparator
xcmpb vdd 0 busp busn clkc vcm vbn vbt vbc 0 0 0 0 0 0 0 0 sn_b rn_b comparator

* the loop is broken at the follower's gate: the metal link is opened, a large
* inductor carries the operating point across, and a large capacitor drives the
* follower's gate alone, so the vgs device's drain keeps every load but the
* follower's own gate capacitance of a few femtofarads
lbreak xbias.dx xbias.dxg 1e9
cinject xbias.dxg inject 1
vinject inject 0 dc 0 ac 1

.control
alter @r.xbias.r3[resistance] = 1e12
op
echo "vx_v = $&v(xbias.vx)"
ac dec 20 10 1g
let loop = -v(xbias.dx) / v(xbias.dxg)
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
wrdata stability.txt gain phase
.endc
.end
