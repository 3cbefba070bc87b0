thd_hi: distortion of a 1 kHz tone against its size, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

.param input_pp=10m

* input_pp at 1 kHz
vdiff d 0 dc 0 sin(0 {input_pp/2} 1k)
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm, settled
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
save v(d) v(outp) v(outn)
tran 2u 6m 0 2u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
