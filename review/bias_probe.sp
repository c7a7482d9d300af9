* bias_probe: bias lines and sampling plates under the clock, before, during and after a train of supply steps

* the step has the supply_step bench's shape, and starts only after
* probe_quiet periods of plain clocking and stops after probe_steps of them
.param step=0.1 land=2.5n back=42n probe_quiet=20 probe_steps=30
vdd vdd 0 pulse({vdd} {vdd+step} {probe_quiet*100n+50n+land-0.5n} 1n 1n {back-land-1n} 100n {probe_steps})
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.csparam probe_quiet = {probe_quiet}
.csparam probe_steps = {probe_steps}
.csparam probe_vdd = {vdd}

* trim words, or a search for +-28.5 mV where they are negative
.param probe_code_a=-1 probe_code_b=-1
.csparam probe_code_a = {probe_code_a}
.csparam probe_code_b = {probe_code_b}

.control
* trim; the reset brings the lines back to their rails
if probe_code_a < 0
  let sar_target_a = 0.0285
  let sar_target_b = -0.0285
  let sar_warmup = 4
  source benches/lib/trim_search.ngs
else
  let sar_code_a = probe_code_a
  let sar_code_b = probe_code_b
  alterparam codea = $&sar_code_a
  alterparam codeb = $&sar_code_b
end
echo "code_a = $&sar_code_a"
echo "code_b = $&sar_code_b"

reset
save v(vdd) v(xfe.vbn) v(xfe.vbt) v(xfe.vbc) v(xfe.xbias.vp) v(xfe.xbias.dy)
save v(xfe.xcmpa.nb) v(xfe.xcmpa.pb) v(xfe.xcmpb.nb) v(xfe.xcmpa.vs) v(xfe.xcmpb.vs)
save v(xfe.xneta.topp) v(xfe.xneta.topn) v(xfe.xnetb.topp) v(xfe.xnetb.topn)
save v(xfe.xneta.botp) v(xfe.xneta.botn) v(xfe.xnetb.botp) v(xfe.xnetb.botn)
let probe_periods = 2 * probe_quiet + probe_steps
let probe_end = probe_periods * 100e-9 + 60e-9
tran 0.2n $&probe_end

* every node 1 ns before each rising clock edge, where the supply is back at
* its level and the network about to be compared holds its sample
let count = probe_periods
let vbn = vector(count) * 0
let vbt = vector(count) * 0
let vbc = vector(count) * 0
let vp = vector(count) * 0
let dy = vector(count) * 0
let nba = vector(count) * 0
let pba = vector(count) * 0
let nbb = vector(count) * 0
let vsa = vector(count) * 0
let vsb = vector(count) * 0
let topa = vector(count) * 0
let topb = vector(count) * 0
let bota = vector(count) * 0
let botb = vector(count) * 0
let value = 0
let k = 0
while k < count
  let t = k * 100e-9 + 49e-9
  meas tran value find v(xfe.vbn) at=$&t
  let vbn[k] = value
  meas tran value find v(xfe.vbt) at=$&t
  let vbt[k] = value
  meas tran value find v(xfe.vbc) at=$&t
  let vbc[k] = value
  meas tran value find v(xfe.xbias.vp) at=$&t
  let vp[k] = value
  meas tran value find v(xfe.xbias.dy) at=$&t
  let dy[k] = value
  meas tran value find v(xfe.xcmpa.nb) at=$&t
  let nba[k] = value
  meas tran value find v(xfe.xcmpa.pb) at=$&t
  let pba[k] = value
  meas tran value find v(xfe.xcmpb.nb) at=$&t
  let nbb[k] = value
  meas tran value find v(xfe.xcmpa.vs) at=$&t
  let vsa[k] = value
  meas tran value find v(xfe.xcmpb.vs) at=$&t
  let vsb[k] = value
  meas tran value find v(xfe.xneta.topp) at=$&t
  let topa[k] = value
  meas tran value find v(xfe.xneta.topn) at=$&t
  let topa[k] = topa[k] - value
  meas tran value find v(xfe.xnetb.topp) at=$&t
  let topb[k] = value
  meas tran value find v(xfe.xnetb.topn) at=$&t
  let topb[k] = topb[k] - value
  meas tran value find v(xfe.xneta.botp) at=$&t
  let bota[k] = value
  meas tran value find v(xfe.xneta.botn) at=$&t
  let bota[k] = bota[k] - value
  meas tran value find v(xfe.xnetb.botp) at=$&t
  let botb[k] = value
  meas tran value find v(xfe.xnetb.botn) at=$&t
  let botb[k] = botb[k] - value
  let k = k + 1
end

* table in millivolts from the last quiet period
let q = probe_quiet - 1
echo "period vbn vbt vbc vp dy nb_a pb_a nb_b vs_a vs_b (mV from period $&q) top_a top_b bot_a bot_b (mV, p minus n)"
let k = 0
while k < count
  let r = 1000 * (vbn[k] - vbn[q])
  let s = 1000 * (vbt[k] - vbt[q])
  let c = 1000 * (vbc[k] - vbc[q])
  let p = 1000 * (vp[k] - vp[q])
  let y = 1000 * (dy[k] - dy[q])
  let na = 1000 * (nba[k] - nba[q])
  let pa = 1000 * (pba[k] - pba[q])
  let nb = 1000 * (nbb[k] - nbb[q])
  let ga = 1000 * (vsa[k] - vsa[q])
  let gb = 1000 * (vsb[k] - vsb[q])
  let ta = 1000 * topa[k]
  let tb = 1000 * topb[k]
  let ba = 1000 * bota[k]
  let bb = 1000 * botb[k]
  echo "$&k $&r $&s $&c $&p $&y $&na $&pa $&nb $&ga $&gb $&ta $&tb $&ba $&bb"
  let k = k + 1
end

* figures: movement over the train of steps, what is left after as many quiet
* periods, and the drift per period over the second half of the first quiet run
let e = probe_quiet + probe_steps - 1
let z = count - 1
let h = floor(probe_quiet / 2)
let train_vbn_mv = 1000 * (vbn[e] - vbn[q])
let train_vbt_mv = 1000 * (vbt[e] - vbt[q])
let train_vbc_mv = 1000 * (vbc[e] - vbc[q])
let train_nb_a_mv = 1000 * (nba[e] - nba[q])
let train_nb_b_mv = 1000 * (nbb[e] - nbb[q])
let train_vs_a_mv = 1000 * (vsa[e] - vsa[q])
let train_vs_b_mv = 1000 * (vsb[e] - vsb[q])
let train_top_a_mv = 1000 * (topa[e] - topa[q])
let train_top_b_mv = 1000 * (topb[e] - topb[q])
let left_nb_a_mv = 1000 * (nba[z] - nba[q])
let left_vbc_mv = 1000 * (vbc[z] - vbc[q])
let drift_vbn_mv = 1000 * (vbn[q] - vbn[h]) / (q - h)
let drift_vbt_mv = 1000 * (vbt[q] - vbt[h]) / (q - h)
let drift_vbc_mv = 1000 * (vbc[q] - vbc[h]) / (q - h)
let drift_nb_a_mv = 1000 * (nba[q] - nba[h]) / (q - h)
let drift_vs_a_mv = 1000 * (vsa[q] - vsa[h]) / (q - h)
echo "train_vbn_mv = $&train_vbn_mv"
echo "train_vbt_mv = $&train_vbt_mv"
echo "train_vbc_mv = $&train_vbc_mv"
echo "train_nb_a_mv = $&train_nb_a_mv"
echo "train_nb_b_mv = $&train_nb_b_mv"
echo "train_vs_a_mv = $&train_vs_a_mv"
echo "train_vs_b_mv = $&train_vs_b_mv"
echo "train_top_a_mv = $&train_top_a_mv"
echo "train_top_b_mv = $&train_top_b_mv"
echo "left_nb_a_mv = $&left_nb_a_mv"
echo "left_vbc_mv = $&left_vbc_mv"
echo "quiet_drift_vbn_mv = $&drift_vbn_mv"
echo "quiet_drift_vbt_mv = $&drift_vbt_mv"
echo "quiet_drift_vbc_mv = $&drift_vbc_mv"
echo "quiet_drift_nb_a_mv = $&drift_nb_a_mv"
echo "quiet_drift_vs_a_mv = $&drift_vs_a_mv"

* swing of each pmos mirror gate against the supply over one step period,
* from its level before the train
let w0 = (probe_quiet + probe_steps - 5) * 100e-9 + 50e-9
let w1 = w0 + 100e-9
let inside = (time gt w0) and (time lt w1)
let tq = (probe_quiet - 1) * 100e-9 + 49e-9
meas tran value find v(xfe.xbias.vp) at=$&tq
let sg = (v(vdd) - v(xfe.xbias.vp) - (probe_vdd - value)) * inside
let vp_sg_high_mv = 1000 * vecmax(sg)
let vp_sg_low_mv = 1000 * vecmin(sg)
meas tran value find v(xfe.xbias.dy) at=$&tq
let sg = (v(vdd) - v(xfe.xbias.dy) - (probe_vdd - value)) * inside
let dy_sg_high_mv = 1000 * vecmax(sg)
let dy_sg_low_mv = 1000 * vecmin(sg)
meas tran value find v(xfe.xcmpa.pb) at=$&tq
let sg = (v(vdd) - v(xfe.xcmpa.pb) - (probe_vdd - value)) * inside
let pb_sg_high_mv = 1000 * vecmax(sg)
let pb_sg_low_mv = 1000 * vecmin(sg)

* ripple within the last quiet period
let w0 = (probe_quiet - 1) * 100e-9 + 50e-9
let w1 = w0 + 100e-9
let inside = (time gt w0) and (time lt w1)
let level = v(xfe.vbn) * inside + 10 * (1 - inside)
let vbn_ripple_mv = 1000 * (vecmax(v(xfe.vbn) * inside) - vecmin(level))
let level = v(xfe.vbc) * inside + 10 * (1 - inside)
let vbc_ripple_mv = 1000 * (vecmax(v(xfe.vbc) * inside) - vecmin(level))
let level = v(xfe.vbt) * inside + 10 * (1 - inside)
let vbt_ripple_mv = 1000 * (vecmax(v(xfe.vbt) * inside) - vecmin(level))
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vbc_ripple_mv = $&vbc_ripple_mv"
echo "vbt_ripple_mv = $&vbt_ripple_mv"
echo "vp_sg_high_mv = $&vp_sg_high_mv"
echo "vp_sg_low_mv = $&vp_sg_low_mv"
echo "dy_sg_high_mv = $&dy_sg_high_mv"
echo "dy_sg_low_mv = $&dy_sg_low_mv"
echo "pb_sg_high_mv = $&pb_sg_high_mv"
echo "pb_sg_low_mv = $&pb_sg_low_mv"
.endc
.end
