* lines for four decision slots, each difference held for one clock period
* d is the line difference against VDD at release, shift moves both lines together

.param d0=0 d1=0 d2=0 d3=0 shift=0
.func line_p(d) {vdd + shift + d/2}
.func line_n(d) {shift - d/2}

vlinep linep_source 0 pwl(0 {line_p(d0)} 199.5n {line_p(d0)} 200.5n {line_p(d1)}
+ 299.5n {line_p(d1)} 300.5n {line_p(d2)} 399.5n {line_p(d2)} 400.5n {line_p(d3)})
rlinep linep_source linep 1k
vlinen linen_source 0 pwl(0 {line_n(d0)} 199.5n {line_n(d0)} 200.5n {line_n(d1)}
+ 299.5n {line_n(d1)} 300.5n {line_n(d2)} 399.5n {line_n(d2)} 400.5n {line_n(d3)})
rlinen linen_source linen 1k

.csparam slot_vdd = {vdd}
* decisions are read 5 ns before the falling clock edge that ends each slot
.csparam slot_read_delay = {clock_high + 45n}
