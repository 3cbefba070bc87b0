noise_lo: input noise 1 Hz to 500 Hz, low range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice

* differential source through noiseless electrodes
vdiff d 0 dc 0 ac 1
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes_quiet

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
op
let supply_current = -i(vdd)
print supply_current > supply.txt
noise v(outp,outn) vdiff dec 40 0.5 1k 1
setplot noise1
wrdata noise.txt all
.endc
.end
