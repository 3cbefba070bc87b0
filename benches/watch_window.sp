watch_window: trip levels of the gate-bias watch at ready, high range
.include cells/gaivo_bias.spice
.include cells/gaivo_settle.spice
.include benches/fixture.spice
.param range_level=1
.param boost_end=360u
.param release=400u
.param start=500u
.param ramp=450u
.include benches/watch.spice

.control
set num_threads=1
echo "watch_window: shift vb3, then vb4, 90 mV up and back and 90 mV down and back against their dummies"
save v(vdd) v(ready)
tran 1u 4.1m

* Read each trip on the way out and back
* The comparators lag a moving line, so ready falls late on the way out and
* rises early on the way back. The mean of the two shifts is the trip level.
let start = 500u
let ramp = 450u
meas tran fall_up3 when v(ready)={vdd/2} fall=1
meas tran rise_up3 when v(ready)={vdd/2} rise=2
meas tran fall_down3 when v(ready)={vdd/2} fall=2
meas tran rise_down3 when v(ready)={vdd/2} rise=3
meas tran fall_up4 when v(ready)={vdd/2} fall=3
meas tran rise_up4 when v(ready)={vdd/2} rise=4
meas tran fall_down4 when v(ready)={vdd/2} fall=4
meas tran rise_down4 when v(ready)={vdd/2} rise=5
meas tran ready_before find v(ready) at=$&start
let trip_up3_mv = 45 * ((fall_up3 - start) / ramp + 2 - (rise_up3 - start) / ramp)
let trip_down3_mv = 45 * ((fall_down3 - start) / ramp - 2 + 4 - (rise_down3 - start) / ramp)
let trip_up4_mv = 45 * ((fall_up4 - start) / ramp - 4 + 6 - (rise_up4 - start) / ramp)
let trip_down4_mv = 45 * ((fall_down4 - start) / ramp - 6 + 8 - (rise_down4 - start) / ramp)

* min(a, b) is (a + b - |a - b|) / 2, because ngspice's min takes one vector.
let margin3_mv = (trip_up3_mv + trip_down3_mv - abs(trip_up3_mv - trip_down3_mv)) / 2
let margin4_mv = (trip_up4_mv + trip_down4_mv - abs(trip_up4_mv - trip_down4_mv)) / 2
let margin_mv = (margin3_mv + margin4_mv - abs(margin3_mv - margin4_mv)) / 2
let widest3_mv = (trip_up3_mv + trip_down3_mv + abs(trip_up3_mv - trip_down3_mv)) / 2
let widest4_mv = (trip_up4_mv + trip_down4_mv + abs(trip_up4_mv - trip_down4_mv)) / 2
let widest_mv = (widest3_mv + widest4_mv + abs(widest3_mv - widest4_mv)) / 2
* A watch already tripped before the first ramp has no window to read
if ready_before < vdd / 2
  let margin_mv = -1
end
print trip_up3_mv trip_down3_mv trip_up4_mv trip_down4_mv margin_mv widest_mv
.endc
.end
