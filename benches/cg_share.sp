cg_share: common-gate share of the side current, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice
.options savecurrents

* inputs and pins as in the AC testbench, high range
vdiff d 0 dc 0
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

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
set filetype=ascii
op
write cg_op.raw
.endc
.end
