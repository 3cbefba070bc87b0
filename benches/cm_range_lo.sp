cm_range_lo: 100 Hz gain with 100 mV of 50 Hz common mode, low range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

* 1 mVpp at 100 Hz, 100 mV peak at 50 Hz on both inputs
vdiff d 0 dc 0 sin(0 0.5m 100)
vcommon c 0 dc {vdd/2} sin({vdd/2} 0.1 50)
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 0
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
save v(d) v(outp) v(outn)
tran 10u 160m 0 10u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
