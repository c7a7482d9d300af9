* detector_trip: supply detector of the trim bias alone, trip points and falling delay

* a fall of 1.8 to 1.3 V in 1 us from a settled bias with READY high, then slow
* ramps up and down at 5 mV/us for the trip points, read on the detector's
* output SLOW at half the supply; the bias starts at the corner's supply
vdd vdd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.7u 1.8 1u 1.8 2u 1.3 4u 1.3 104u 1.8 114u 1.8 214u 1.3)
rvdd vdd_source vdd 1
xbias vdd 0 vbn vbt vbc ready trim_bias
cready ready 0 3f

.control
save v(vdd) v(ready) v(xbias.slow) v(xbias.sok) v(xbias.sg) v(vbn) i(vdd)
tran 1n 214u 0 2n

let slow_half = v(xbias.slow) - 0.5 * v(vdd)
let ready_half = v(ready) - 0.5 * v(vdd)
meas tran trip_rise_v find v(vdd) when slow_half=0 fall=1 td=4u
meas tran trip_fall_v find v(vdd) when slow_half=0 rise=1 td=114u
let hysteresis_mv = 1000 * (trip_rise_v - trip_fall_v)

meas tran ready_start_v find v(ready) at=0.9u
meas tran cross_time find time when v(vdd)=trip_fall_v fall=1
meas tran ready_time find time when ready_half=0 fall=1
meas tran ready_fall_v find v(vdd) when ready_half=0 fall=1
let fall_delay_ns = 1e9 * (ready_time - cross_time)

meas tran supply_current avg i(vdd) from=0.2u to=0.9u
let supply_ua = -1e6 * supply_current

echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "fall_delay_ns = $&fall_delay_ns"
echo "ready_fall_v = $&ready_fall_v"
echo "supply_ua = $&supply_ua"
wrdata detector_fall.txt v(vdd) v(xbias.sg) v(xbias.sok) v(xbias.slow) v(ready) v(vbn)
.endc
.end
