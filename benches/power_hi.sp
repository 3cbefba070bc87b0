power_hi: supply power, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice
.param count_value=6
.include benches/sequencer_cells.spice

* quiet differential input
vdiff d 0 0
vcommon c 0 {vdd/2}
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

* The sequencer cells run beside the front end, whose settle and boost stay
* driven low as in the other settled benches, so the window sees the same
* front end as before and the cells' own current on top. The cells start from
* an operating point in an arbitrary state and end their sequence within about
* ten clock cycles. The post script averages the ten cycles after 150 us and
* counts any restart of settle in them. The cells cost about 300 time points a
* cycle, so the record is kept short.
Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2u 0.25m
let supply_current = -i(vdd)
let sequencer_current = i(vsequencer)
let sequencer_settle = v(sequencer_settle)
wrdata supply.txt supply_current sequencer_current sequencer_settle
.endc
.end
