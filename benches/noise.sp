* noise: input-referred noise with sampling kT/C, an estimate from .noise
* ngspice has no periodic noise analysis, so each sampling event and the
* comparator's integration are taken from .noise at their own bias

.option rshunt=1e12
vdd vdd 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 200
xbias vdd 0 vbn vbt vbc ready trim_bias

* sampling network with both comparators on its buses, phases held by reset
.param reset=1
vlinep linep_source 0 dc {vdd} ac 1
rlinep linep_source linep 1k
vlinen linen_source 0 dc 0 ac 0
rlinen linen_source linen 1k
xnet vdd 0 linep linen vcm busp busn pt pt_n pb pb_n trk trk_n mux mux_n sample_net
* charge frozen on the tops when the reset gates open, as a voltage across the
* sampling capacitors; a noiseless readout, not part of the circuit
bfrozen frozen 0 v = v(xnet.topp) - v(xnet.botp) - v(xnet.topn) + v(xnet.botn)
vpt pt 0 {vdd*reset}
vpt_n pt_n 0 {vdd*(1-reset)}
vpb pb 0 {vdd*reset}
vpb_n pb_n 0 {vdd*(1-reset)}
vtrk trk 0 {vdd*(1-reset)}
vtrk_n trk_n 0 {vdd*reset}
vmux mux 0 {vdd}
vmux_n mux_n 0 0
vclkc_load clkc_load 0 0
xload_a vdd 0 busp busn clkc_load vcm vbn vbt vbc 0 0 0 0 0 0 0 vdd sn_a rn_a comparator
xload_b vdd 0 busp busn clkc_load vcm vbn vbt vbc 0 0 0 0 0 0 0 vdd sn_b rn_b comparator

* comparator held at its integration bias: clock high, drains loaded to the
* level they pass through while integrating
vin inp vcm dc 0 ac 1
xcmp vdd 0 inp vcm clkc_high vcm vbn vbt vbc 0 0 0 0 0 0 0 vdd sn rn comparator
vclkc_high clkc_high 0 {vdd}
vhold hold 0 {vdd-0.25}
rhold_p xcmp.dp hold 10k
rhold_n xcmp.dn hold 10k

* the same comparator clocked, for its integration time
xtime vdd 0 vcm vcm clkc_run vcm vbn vbt vbc 0 0 0 0 0 0 0 vdd sn_time rn_time comparator
vclkc_run clkc_run 0 pulse(0 {vdd} 20n 1n 1n 48n 100n)

.csparam vdd_value = {vdd}

.control
let edge_level = vdd_value / 2
let drain_level = vdd_value - 0.3
let integration = 0
let integration_ns = 0
let comparator_rms = 0
let alpha = 0
let reset_rms = 0
let tracking_rms = 0
let tracking_variance = 0
let sampling_rms = 0
let total = 0
let comparator_mv = 0
let sampling_mv = 0

* integration time: clock edge to the drains falling 0.3 V
tran 0.05n 60n
meas tran clock_edge when v(clkc_run)=$&edge_level rise=1
meas tran drain_fall when v(xtime.dp)=$&drain_level fall=1
let integration = drain_fall - clock_edge
let integration_ns = 1e9 * integration

* comparator: input-referred density through the integrator's sinc window
noise v(xcmp.dp, xcmp.dn) vin dec 20 1k 20G
setplot noise1
let window = pi * frequency * integration
let sinc = sin(window) / window
let comparator_variance = integ(inoise_spectrum^2 * sinc^2)
let comparator_rms = sqrt(comparator_variance[length(comparator_variance) - 1])

* sampling gain from the positive line, tracking
alterparam reset = 0
reset
ac lin 1 1meg 1meg
let alpha = abs(v(busp))

* kT/C frozen across the sampling capacitors when the top reset gates open
alterparam reset = 1
reset
noise v(frozen) vin dec 20 10k 100G
let reset_rms = alpha * onoise_total

* line and tracking gate noise on the buses, through the integrator's window
alterparam reset = 0
reset
noise v(busp, busn) vin dec 20 10k 100G
setplot previous
let window = pi * frequency * integration
let sinc = sin(window) / window
let tracking_variance = integ(onoise_spectrum^2 * sinc^2)
let tracking_rms = sqrt(tracking_variance[length(tracking_variance) - 1])

let sampling_rms = sqrt(reset_rms^2 + tracking_rms^2)
let total = 1000 * sqrt(comparator_rms^2 + sampling_rms^2) / alpha
let comparator_mv = 1000 * comparator_rms / alpha
let sampling_mv = 1000 * sampling_rms / alpha
echo "integration_ns = $&integration_ns"
echo "alpha = $&alpha"
echo "comparator_noise_mv = $&comparator_mv"
echo "sampling_noise_mv = $&sampling_mv"
echo "input_noise_mv = $&total"
.endc
.end
