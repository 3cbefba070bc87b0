cm_limit: 1 kHz gain against the peak of a 50 Hz input common mode, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

.param cm_peak=0.1

* 1 mVpp at 1 kHz, cm_peak at 50 Hz on both inputs
vdiff d 0 dc 0 sin(0 0.5m 1k)
vcommon c 0 dc {vdd/2} sin({vdd/2} {cm_peak} 50)
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 45m 0 5u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
