* GAIVO running front end: enabled at 20 us in the high range, 1 mVpp 1 kHz tone from 0.5 ms
* The including deck supplies vdd, the reference and clock_pulses.

.param count_value=6
.param enable_time=20u
.include benches/sequencer.spice

vdiff d 0 dc 0 sin(0 0.5m 1k 0.5m)
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 pulse(0 {vdd} {enable_time} 50n 50n 1 2)
Ren en_src en 10k
vrange range_src 0 {vdd}
Rrange range_src range 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load
