* known-answer stand-in for the front end around a rising clkc edge
.param edge=202.05n shift=0 swing=14m
.subckt toy_fe ground
vclkc clkc ground pulse(0 1.8 2n 0.1n 0.1n 50n 100n)
vtaila xcmpa.tail ground pwl(0 0.4 {edge} 0.4 {edge+10n} 0.38 {edge+40n} 0.38)
vtailb xcmpb.tail ground pwl(0 0.4 {edge} 0.4 {edge+5n} 0.39 {edge+40n} 0.39)
vbusp busp ground pwl(0 0.906 {edge} 0.906 {edge+10n} {0.9+swing/2-0.01} {edge+40n} {0.9+swing/2-0.01})
vbusn busn ground pwl(0 0.894 {edge} 0.894 {edge+10n} {0.9-swing/2-0.01} {edge+40n} {0.9-swing/2-0.01})
vsna sn_a ground pwl(0 1.8 {edge+9n+shift} 1.8 {edge+11n+shift} 0)
vrna rn_a ground 1.8
vdpa xcmpa.dp ground 1.79
vdna xcmpa.dn ground 1.792
vdpb xcmpb.dp ground 1.795
vdnb xcmpb.dn ground 1.7915
vsnb sn_b ground 1.8
vrnb rn_b ground pwl(0 1.8 {edge+4n} 1.8 {edge+6n} 0)
.ends
xfe 0 toy_fe
.control
let slot_vdd_value = 1.8
let edge_count = 3
tran 0.1n 300n
@RUN@
.endc
.end
