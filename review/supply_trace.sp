* supply_trace: sampled line difference, period by period, around one supply step

* one step of the supply_step bench's shape lands in the comparison of period
* trace_period, with both lines at their rails; the buses and both networks'
* tops are read at every rising clock edge, before the comparators fire
.param step=0.1 land=10n back=42n trace_period=6 trace_count=12
vdd vdd 0 pulse({vdd} {vdd+step} {trace_period*100n+50n+land-0.5n} 1n 1n {back-land-1n} 100n 1)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.param trace_code_a=176 trace_code_b=64
.csparam trace_code_a = {trace_code_a}
.csparam trace_code_b = {trace_code_b}
.csparam trace_period = {trace_period}
.csparam trace_count = {trace_count}

.control
let code_a = trace_code_a
let code_b = trace_code_b
alterparam codea = $&code_a
alterparam codeb = $&code_b
reset
save v(xfe.busp) v(xfe.busn) v(xfe.xneta.topp) v(xfe.xneta.topn) v(xfe.xnetb.topp) v(xfe.xnetb.topn)
let finish = trace_count * 100e-9 + 60e-9
tran 0.2n $&finish

let bus = vector(trace_count) * 0
let top_a = vector(trace_count) * 0
let top_b = vector(trace_count) * 0
let level = 0
let k = 1
while k < trace_count
  let t = k * 100e-9 + 50e-9
  meas tran level find v(xfe.busp) at=$&t
  let bus[k] = level
  meas tran level find v(xfe.busn) at=$&t
  let bus[k] = 1000 * (bus[k] - level)
  meas tran level find v(xfe.xneta.topp) at=$&t
  let top_a[k] = level
  meas tran level find v(xfe.xneta.topn) at=$&t
  let top_a[k] = 1000 * (top_a[k] - level)
  meas tran level find v(xfe.xnetb.topp) at=$&t
  let top_b[k] = level
  meas tran level find v(xfe.xnetb.topn) at=$&t
  let top_b[k] = 1000 * (top_b[k] - level)
  let k = k + 1
end

echo "period, bus, top a, top b (mV at the rising clock edge)"
let k = 1
while k < trace_count
  let b = bus[k]
  let a = top_a[k]
  let c = top_b[k]
  echo "$&k $&b $&a $&c"
  let k = k + 1
end

* each period against the last one on the same network before the step
let p = trace_period
let carried_mv = bus[p + 1] - bus[p - 1]
let second_mv = bus[p + 2] - bus[p]
echo "carried_mv = $&carried_mv"
echo "second_mv = $&second_mv"
.endc
.end
