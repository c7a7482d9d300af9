* startup: bias start-up after VDD ramps of 1 us and 100 us

* every node starts at ground with the supply off, and at ff_hot the first
* time points fail to converge unless each node has a weak path to ground
.option rshunt=1e12

* one run, two power-ups: a 1 us ramp, a power-down, then a 100 us ramp; the
* encoder runs in Icarus, which cannot be restarted within one ngspice run
vdd vdd 0 pwl(0 0 1u {vdd} 12u {vdd} 13u 0 30u 0 130u {vdd})
vvcm vcm_source 0 pwl(0 0 1u {vdd/2} 12u {vdd/2} 13u 0 30u 0 130u {vdd/2})
rvcm vcm_source vcm 200
.include benches/lib/front_end.spice
.include benches/lib/encoder.spice
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trit_encoder_cosim.vvp"]

* reset is released part way up each ramp, so the encoder must flag the
* comparators that have no bias yet; the clock runs from the start of the
* fast ramp and over the last 20 us of the slow one, because clocking the
* whole 100 us would triple the run
.param clock_periods=120 reset_release=0.3u
* trim words at code 0, so no trim input sits above the ramping supply
.param codea=0 codeb=0
.param clock_again=110u clock_again_periods=310 reset_again=12u reset_again_release=115u

* quiet lines at their rails
vlinep linep_source 0 pwl(0 0 1u {vdd} 12u {vdd} 13u 0 30u 0 130u {vdd})
rlinep linep_source linep 1k
vlinen linen 0 0

* bias currents, read through unit mirrors as a comparator reads them; the
* clock kicks VBN and VBT every period, so each probe sees its bias through a
* 200 ns low-pass and the 5 % band judges the settled level, not the ripple
vprobe_n probe_n 0 0.6
rfilter_n xfe.vbn gate_n 200k
cfilter_n gate_n 0 1p
xprobe_n probe_n gate_n 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_t probe_t 0 0.6
rfilter_t xfe.vbt gate_t 200k
cfilter_t gate_t 0 1p
xprobe_t probe_t gate_t 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference: a second bias at full supply, started by a nodeset in its
* conducting state, so a bias that never starts cannot pass as settled
vdd_reference vdd_reference_source 0 {vdd}
rvdd_reference vdd_reference_source vdd_reference 100
xreference vdd_reference 0 vbn_reference vbt_reference vbc_reference trim_bias
.nodeset v(vbn_reference)=0.55 v(vbt_reference)=0.5
vprobe_nref probe_nref 0 0.6
xprobe_nref probe_nref vbn_reference 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_tref probe_tref 0 0.6
xprobe_tref probe_tref vbt_reference 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.csparam vdd_value = {vdd}

.control
save v(invalid) i(vprobe_n) i(vprobe_t) i(vprobe_nref) i(vprobe_tref)
tran 1n 141u 0 5n

* the conducting reference must really conduct
let current_n = -i(vprobe_n)
let current_t = -i(vprobe_t)
let reference_n = -i(vprobe_nref)
let reference_t = -i(vprobe_tref)
let last = length(current_n) - 1
let conducting_n = reference_n[last]
let conducting_t = reference_t[last]
if conducting_n < 50e-9 | conducting_t < 25e-9
  echo "startup: the reference bias is not conducting"
  quit 3
end
let half_supply = vdd_value / 2

* each window: ramp start, ramp end, end of the window
let windows = vector(6)
let windows[0] = 0
let windows[1] = 1e-6
let windows[2] = 11.9e-6
let windows[3] = 30e-6
let windows[4] = 130e-6
let windows[5] = 140.9e-6
let settle = 0
let early = 0
let index = 0
while index < 2
  let start = windows[3 * index]
  let ramp_end = windows[3 * index + 1]
  let stop = windows[3 * index + 2]

  * last entry into the 5 % band around each current's value at the end of
  * the window; a current that ends below half of the conducting reference
  * has not started, and counts as never settled
  let ends_n = 1e9
  let ends_t = 1e9
  meas tran ends_n find current_n at=$&stop
  meas tran ends_t find current_t at=$&stop
  let entered = stop
  if ends_n > 0.5 * conducting_n & ends_t > 0.5 * conducting_t
    let entered = ramp_end
    let band = 0.95 * ends_n
    let crossing = 0
    meas tran crossing when current_n=$&band cross=last from=$&start to=$&stop
    let entered = max(entered, crossing)
    let band = 1.05 * ends_n
    let crossing = 0
    meas tran crossing when current_n=$&band cross=last from=$&start to=$&stop
    let entered = max(entered, crossing)
    let band = 0.95 * ends_t
    let crossing = 0
    meas tran crossing when current_t=$&band cross=last from=$&start to=$&stop
    let entered = max(entered, crossing)
    let band = 1.05 * ends_t
    let crossing = 0
    meas tran crossing when current_t=$&band cross=last from=$&start to=$&stop
    let entered = max(entered, crossing)
  else
    echo "startup: a bias current ends its window below half of the conducting reference"
  end
  let settle_here = 1e6 * (entered - ramp_end)
  let settle = max(settle, settle_here)

  * no valid trit before the bias is half way up
  let half_n = 0.5 * conducting_n
  let half_time = stop
  let valid_time = stop
  meas tran half_time when current_n=$&half_n rise=1 from=$&start to=$&stop
  meas tran valid_time when v(invalid)=$&half_supply fall=1 from=$&start to=$&stop
  if valid_time < half_time
    let early = early + 1
  end
  let valid_us = 1e6 * (valid_time - start)
  if index < 0.5
    echo "settle_fast_ramp_us = $&settle_here"
    echo "first_valid_fast_ramp_us = $&valid_us"
  else
    echo "settle_slow_ramp_us = $&settle_here"
    echo "first_valid_slow_ramp_us = $&valid_us"
  end
  let index = index + 1
end
echo "settle_us = $&settle"
echo "invalid_early = $&early"
.endc
.end
