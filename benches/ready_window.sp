ready_window: distance of the regulated replica mid node from each edge of the ready window
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

vdiff d 0 0
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm, high range, settled
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 {vdd}
Rrange range_src range 10k
vsettle settle_src 0 0
Rsettle settle_src settle 10k
vboost boost_src 0 0
Rboost boost_src boost 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

* Force the replica mid node for the sweep. The resistor is open in the
* first operating point, so the 5T OTA regulates rmid by itself there.
vforce force 0 dc 0
rforce force xdut.xbias.rmid 1e15

.control
set num_threads=1

* Measure the regulated point
op
let offset = v(xdut.xbias.rmid) - v(xdut.vref)
let reference = v(xdut.vref)
let start = reference - 0.1
let stop = reference + 0.1
echo "ready_level_v = $&v(ready)"

* Sweep rmid across vref and find both window edges
* A sense node counts as high above 0.5 V, where the nfet that it drives conducts.
alter rforce = 1
dc vforce $&start $&stop 0.0002
let position = v(force) - op1.reference
meas dc low_edge find position when v(xdut.xbias.sense_a)=0.5 rise=1
meas dc high_edge find position when v(xdut.xbias.sense_b)=0.5 fall=1
let below = (op1.offset - low_edge) * 1000
let above = (high_edge - op1.offset) * 1000
let margin = (below lt above) * below + (below ge above) * above
let offset_mv = op1.offset * 1000
let low_mv = low_edge * 1000
let high_mv = high_edge * 1000
echo "offset_mv = $&offset_mv"
echo "window_low_mv = $&low_mv"
echo "window_high_mv = $&high_mv"
echo "margin_mv = $&margin"
.endc
.end
