range_change: 1 kHz gain from 300 us after a change from the low to the high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice
.include benches/supply.spice
.param count_value=6
.param change_time=1.5m
.param clock_delay=0
.param clock_pulses=1e9
.include benches/sequencer.spice

* 1 mVpp 1 kHz tone throughout
vdiff d 0 dc 0 sin(0 0.5m 1k)
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* enabled from the start, range rises at change_time
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 pulse(0 {vdd} {change_time} 50n 50n 1 2)
Rrange range_src range 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn)
tran 2u 2.8m 0 2u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
