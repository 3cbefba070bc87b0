psrr: supply rejection at 1 kHz, both ranges
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

vdiff d 0 dc 0 ac 1
vcommon c 0 dc {vdd/2} ac 0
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

* high range, signal then supply
op
ac lin 1 1k 1k
let differential_hi = v(outp) - v(outn)
alter vdiff acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let supply_hi = v(outp) - v(outn)
let supply_cm_hi = (v(outp) + v(outn)) / 2
let differential_hi = ac1.differential_hi
wrdata psrr_hi.txt differential_hi supply_hi supply_cm_hi

* low range
alter vrange dc = 0
alter vdiff acmag = 1
alter vdd acmag = 0
op
ac lin 1 1k 1k
let differential_lo = v(outp) - v(outn)
alter vdiff acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let supply_lo = v(outp) - v(outn)
let supply_cm_lo = (v(outp) + v(outn)) / 2
let differential_lo = ac3.differential_lo
wrdata psrr_lo.txt differential_lo supply_lo supply_cm_lo
.endc
.end
