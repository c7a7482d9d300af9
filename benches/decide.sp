* decide: the comparator alone, 5 mV beyond its own threshold on either side at codes 0, 128 and 255

.func bit(word, k) {floor(word/2**k) - 2*floor(word/2**(k+1))}

vdd vdd 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 200

* its own bias and its own latch
.include build/netlist/trim_bias.spice
.include build/netlist/sr_latch.spice
xbias vdd 0 vbn vbt vbc ready trim_bias
cready ready 0 3f
xlatch vdd 0 sn rn q q_n dec sr_latch
cq q 0 3f
cqn q_n 0 3f
cdec dec 0 3f

.include benches/lib/decide_stimulus.spice

* each bus is a sampled top plate: about 600 fF behind the line's 1 kohm
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 600f
cinn inn 0 600f

xdut vdd 0 inp inn clkc vcm vbn vbt vbc
+ t0 t1 t2 t3 t4 t5 t6 t7 sn rn comparator
vt0 t0 0 {vdd*bit(code, 0)}
vt1 t1 0 {vdd*bit(code, 1)}
vt2 t2 0 {vdd*bit(code, 2)}
vt3 t3 0 {vdd*bit(code, 3)}
vt4 t4 0 {vdd*bit(code, 4)}
vt5 t5 0 {vdd*bit(code, 5)}
vt6 t6 0 {vdd*bit(code, 6)}
vt7 t7 0 {vdd*bit(code, 7)}

.control
source benches/lib/decide.ngs
.endc
.end
