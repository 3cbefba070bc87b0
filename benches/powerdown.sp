powerdown: supply current with en low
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

* logic pins through 10 kOhm
ven en_src 0 0
Ren en_src en 10k
vrange range_src 0 {vdd}
Rrange range_src range 10k
vsettle settle_src 0 {vdd/2}
Rsettle settle_src settle 10k
vboost boost_src 0 {vdd/2}
Rboost boost_src boost 10k

* 100 kHz clock with 50 ns edges through 10 kOhm
vclock clock_src 0 pulse(0 {vdd} 2.5u 50n 50n 4.95u 10u)
Rclock clock_src clk 10k

* count strap of 6 through 10 kOhm
vcount1 count1_src 0 {vdd}
vcount2 count2_src 0 {vdd}
Rcount0 0 count0 10k
Rcount1 count1_src count1 10k
Rcount2 count2_src count2 10k
Rcount3 0 count3 10k

* unpowered sequencer cells on vddl behind the header, their outputs on nets
* of their own, while settle and boost are held at half supply
* The half-supply level stands for any level of an unpowered output.
.include rtl/gaivo_seq_cells.spice
vsequencer vddl sequencer_vddl 0
Xsequencer sequencer_vddl 0 clk range count0 count1 count2 count3 ready sequencer_settle sequencer_boost gaivo_seq_cells
Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

* A 2 ms run at ff_70C_1v98 read 1.2181 nA in every 0.1 ms window from the
* start, so the average is taken over 0.2 to 0.4 ms.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 0.4m
let supply_current = -i(vdd)
let sequencer_current = i(vsequencer)
let sequencer_vddl = v(vddl)
wrdata supply.txt supply_current sequencer_current sequencer_vddl
.endc
.end
