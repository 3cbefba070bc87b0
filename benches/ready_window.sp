ready_window: distance of the regulated replica mid node from each edge of the ready window
.include cells/gaivo_bias.spice
.include benches/fixture.spice

* Supply and the 50 nA reference
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xreference vdd vbench ibias bench_reference

* Enabled, high range, no boost
ven en_src 0 {vdd}
ren en_src en 10k
vrange range_src 0 {vdd}
rrange range_src range 10k
vboost boost_src 0 0
rboost boost_src boost 10k

* Close the replica loop as the top level does, vrep onto the vb2 line
xdut vdd 0 ibias en range boost vref vbn vline2 vb3 vb4 vbc5 vbc6 ready vline2 gaivo_bias

* Load each line with the gates that it drives in the front end
cvbn vbn 0 0.5p
cvb2 vline2 0 1p
cvb3 vb3 0 1p
cvb4 vb4 0 1p
cvbc5 vbc5 0 0.15p
cvbc6 vbc6 0 0.1p
cvref vref 0 0.15p

* Force the replica mid node for the sweep. The resistor is open in the
* operating point, so the 5T OTA regulates rmid by itself there.
vforce force 0 dc 0
rforce force xdut.rmid 1e15

.control
set num_threads=1

* Measure the regulated point
echo "ready_window: operating point"
op
let offset = (v(xdut.rmid) - v(vref)) * 1000
echo "offset_mv = $&offset"

* Sweep rmid 60 mV either side of vref and find both window edges
* A sense node counts as high above 0.5 V, where the nfet that it drives conducts.
* The edges lay 25 to 49 mV from vref over 20 seeds at ss and ff, and the sense
* nodes are linear enough over 2 mV for the interpolated crossing.
echo "ready_window: sweep"
let start = v(vref) - 0.06
let stop = v(vref) + 0.06
alter rforce = 1
dc vforce $&start $&stop 2m
let position = (v(force) - v(vref)) * 1000
meas dc low_mv find position when v(xdut.sense_a)=0.5 rise=1
meas dc high_mv find position when v(xdut.sense_b)=0.5 fall=1
let below = op1.offset - low_mv
let above = high_mv - op1.offset
let margin = (below lt above) * below + (below ge above) * above
echo "margin_mv = $&margin"
.endc
.end
