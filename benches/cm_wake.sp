cm_wake: 1 kHz gain at the 50 Hz common-mode peak after settle is released at its trough, high range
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
* clock stops at 400 us, settle falls near 130 us
.param clock_delay=0
.param clock_pulses=40
.include benches/sequencer.spice

* 1 mVpp 1 kHz tone, 100 mV peak of 50 Hz common mode whose trough falls at 150 us
vdiff d 0 dc 0 sin(0 0.5m 1k)
vcommon c 0 dc {vdd/2} sin({vdd/2} 0.1 50 0 0 267.3)
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 pulse(0 {vdd} {enable_time} 50n 50n 1 2)
Ren en_src en 10k
vrange range_src 0 {vdd}
Rrange range_src range 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn)
tran 5u 11m 0 5u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
