seq_ripple: output ripple from the clocked sequencer cells, high range, quiet input
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.param count_value=6
.include benches/sequencer_cells.spice

* supply through 10 Ohm with 100 pF of on-chip decoupling at the IP
* The 10 Ohm stands for the regulator's output impedance and the supply
* routing, so the cells' edge currents move vdd as they would on a chip.
vsupply supply 0 {vdd}
Rsupply supply vdd 10
Cdecouple vdd 0 100p
* reference mirror whose input branch follows the IP's supply, as in supply.spice
Ebench vbench 0 vdd 0 1
Xreference vdd vbench ibias bench_reference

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

* The sequencer cells run beside the front end, as in power_hi, so the
* ripple reaches the outputs through the supply alone. The post script counts
* any restart of the cells' settle in its window.
Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(vddl) v(sequencer_settle) i(vsequencer)
tran 250n 400u
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let supply = v(vdd)
let sequencer_current = i(vsequencer)
let sequencer_settle = v(sequencer_settle)
let sequencer_rail = v(vddl)
wrdata ripple.txt differential common supply sequencer_current sequencer_settle sequencer_rail
.endc
.end
