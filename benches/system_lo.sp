system_lo: 100 Hz gain after wake-up, whole circuit with the sequencer RTL, low range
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
.param enable_time=20u
* clock stops at 1.8 ms, settle falls by 1.33 ms
.param clock_delay=0
.param clock_pulses=180
.include benches/sequencer.spice

* 1 mVpp 100 Hz tone from 2 ms
vdiff d 0 dc 0 sin(0 0.5m 100 2m)
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 pulse(0 {vdd} {enable_time} 50n 50n 1 2)
Ren en_src en 10k
vrange range_src 0 0
Rrange range_src range 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn)
tran 10u 22m 0 10u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
