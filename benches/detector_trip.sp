* detector_trip: rising and falling trip of the supply detector in the trim bias

* the bias starts at the corner's supply and settles at 1.98 V, then the supply
* falls to 1.40 V and comes back at 10 mV/us; the trips are read where SLOW
* crosses half the supply
.option rshunt=1e12 xmu=0.4
vdd vdd_source 0 pwl(0 0 1u {vdd} 10u {vdd} 12u 1.98 20u 1.98 78u 1.40 136u 1.98)
rvdd vdd_source vdd 1
xbias vdd 0 vbn vbt vbc ready trim_bias
cready ready 0 3f

* both comparators on the bias, in reset
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 200
rbusp vcm busp 1k
rbusn vcm busn 1k
rclkc clkc 0 1k
xcmpa vdd 0 busp busn clkc vcm vbn vbt vbc 0 0 0 0 0 0 0 0 sn_a rn_a comparator
xcmpb vdd 0 busp busn clkc vcm vbn vbt vbc 0 0 0 0 0 0 0 0 sn_b rn_b comparator

.control
save v(vdd) v(xbias.slow) v(xbias.sg)
tran 2n 136u 0 10n
let slow_half = v(xbias.slow) - 0.5 * v(vdd)
meas tran falling find v(vdd) when slow_half=0 rise=1 td=20u
meas tran rising find v(vdd) when slow_half=0 fall=1 td=78u
meas tran settled_sg find v(xbias.sg) at=19.9u
let hysteresis_mv = 1000 * (rising - falling)
echo "trip_rise_v = $&rising"
echo "trip_fall_v = $&falling"
echo "hysteresis_mv = $&hysteresis_mv"
echo "sg_v = $&settled_sg"
.endc
.end
