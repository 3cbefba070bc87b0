watch_window: trip levels of the gate-bias watch, high range
.include cells/gaivo_bias.spice
.include cells/gaivo_settle.spice
.include benches/fixture.spice
.include benches/supply.spice

* Enabled, high range, settle released
ven en_src 0 {vdd}
ren en_src en 10k
vrange range_src 0 {vdd}
rrange range_src range 10k
vboost boost_src 0 0
rboost boost_src boost 10k
vsettle settle_src 0 0
rsettle settle_src settle 10k

* Real lines from the bias block, replica loop closed onto vb2
xbias vdd 0 ibias en range boost vref vbn vb2 vb3 vb4 vbc5 vbc6 ready_bias vb2 gaivo_bias

* Shift the watched lines against the dummies
* The dummies settle to the lines in the operating point and then hold them for
* about a second, so the shift is the line's distance from its dummy. It rises
* at 0.1 mV/us from 100 us to +60 mV at 700 us, then falls to -60 mV at 1.9 ms.
vshift3 vb3_watch vb3 pwl(0 0 100u 0 700u 60m 1.9m -60m)
vshift4 vb4_watch vb4 pwl(0 0 100u 0 700u 60m 1.9m -60m)
xdut vdd 0 en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3_watch vb4_watch
+ vbn ready_bias ready gaivo_settle

* Load the gates and outputs as the front end does
cg1p g1p 0 2p
cg1n g1n 0 2p
cg2p g2p 0 2p
cg2n g2n 0 2p
cg3p g3p 0 2p
cg3n g3n 0 2p
cg4p g4p 0 2p
cg4n g4n 0 2p
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
cready ready 0 20f

.control
set num_threads=1
echo "watch_window: shift vb3 and vb4 up to 60 mV and down to -60 mV against their dummies"
save v(vdd) v(xdut.up3) v(xdut.down3) v(xdut.up4) v(xdut.down4) v(ready)
tran 1u 1.9m

* Convert each trip time to the shift at that time
* min(a, b) is (a + b - |a - b|) / 2, because ngspice's min takes one vector.
meas tran up3_time when v(xdut.up3)={vdd/2} fall=1
meas tran down3_time when v(xdut.down3)={vdd/2} fall=1
meas tran up4_time when v(xdut.up4)={vdd/2} fall=1
meas tran down4_time when v(xdut.down4)={vdd/2} fall=1
let trip_up3_mv = (up3_time - 100u) * 1e5
let trip_down3_mv = (down3_time - 700u) * 1e5 - 60
let trip_up4_mv = (up4_time - 100u) * 1e5
let trip_down4_mv = (down4_time - 700u) * 1e5 - 60
let margin3_mv = (trip_up3_mv + trip_down3_mv - abs(trip_up3_mv - trip_down3_mv)) / 2
let margin4_mv = (trip_up4_mv + trip_down4_mv - abs(trip_up4_mv - trip_down4_mv)) / 2
let margin_mv = (margin3_mv + margin4_mv - abs(margin3_mv - margin4_mv)) / 2
let widest3_mv = (trip_up3_mv + trip_down3_mv + abs(trip_up3_mv - trip_down3_mv)) / 2
let widest4_mv = (trip_up4_mv + trip_down4_mv + abs(trip_up4_mv - trip_down4_mv)) / 2
let widest_mv = (widest3_mv + widest4_mv + abs(widest3_mv - widest4_mv)) / 2
print trip_up3_mv trip_down3_mv trip_up4_mv trip_down4_mv margin_mv widest_mv
.endc
.end
