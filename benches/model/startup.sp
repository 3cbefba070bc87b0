model start-up: enable from power-down with fast-settle held, both ranges
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/supply.spice
.param range_level={vdd} enable_time=20u

vdiff d 0 0
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
* settle and boost rise with en, as the sequencer holds them while ready is low.
ven en_src 0 pulse(0 {vdd} {enable_time} 50n 50n 1 2)
Ren en_src en 10k
Rsettle en_src settle 10k
Rboost en_src boost 10k
vrange range_src 0 {range_level}
Rrange range_src range 10k

* gaivo_top, with the OTA's ground lead sensed for the core current
vcore vss_core 0 0
Xota vdd vss_core g1p g1n g2p g2n g3p g3n g4p g4n outp outn vcmc vbn vbc5 vbc6 gaivo_ota
Xcmfb vdd 0 outp outn vref vcmc vbn gaivo_cmfb
Xbias vdd 0 ibias en range boost vref vbn vrep vb3 vb4 vbc5 vbc6 ready_bias vrep gaivo_bias
Xcapnet vdd 0 inp inn outp outn g1p g1n g2p g2n g3p g3n g4p g4n vrep vb3 vb4 range gaivo_capnet
Xsettle vdd 0 en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vrep vb3 vb4 vbn ready_bias ready gaivo_settle
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(outp) v(outn) i(vcore) v(en)

echo "startup: high range"
tran 0.2u 220u 0 0.2u
let core = i(vcore)
wrdata startup_hi.txt v(en) v(ready) v(outp) v(outn) core

echo "startup: low range"
alterparam range_level=0
reset
tran 0.5u 620u 0 0.5u
let core = i(vcore)
wrdata startup_lo.txt v(en) v(ready) v(outp) v(outn) core
.endc
.end
