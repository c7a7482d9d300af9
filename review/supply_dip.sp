* supply_dip: whole front end through a supply dip of 1.8 to 1.3 V and back, clock running

* the dip starts from 1.8 V at every corner, so the clock, reset, trim word and
* VCM sources are set to 1.8 V as well; signoff appends the corner's vdd after the
* deck, so it is set again in the control block; LINEP rides on the supply node,
* LINEN on ground
vdd vdd 0 pwl(0 1.8 1.5u 1.8 2.5u 1.3 3.5u 1.3 4.5u 1.8)
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include review/supply_dip_lines.spice

* words midway between those the pattern bench found at tt, ss_cold and
* ff_hot, within two codes (about 0.8 mV) of each, for +15 and -15 mV
.param codea=160 codeb=97

.control
alterparam vdd = 1.8
reset
save v(xfe.mux_a) v(clk) v(rstb) v(qa) v(qa_n) v(qb) v(qb_n) v(deca) v(decb) v(ready) v(vdd)
tran 1n 16.5u
wrdata encoder_inputs.txt v(clk) v(rstb) v(qa) v(qa_n) v(qb) v(qb_n) v(deca) v(decb) v(ready)
wrdata supply.txt v(vdd)
source benches/lib/swaps.ngs
.endc
.end
