model wake: enable from power-down to a settled 5 kHz tone, high range, sequencer RTL
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/gaivo_top.spice
.include @ROOT@/rtl/gaivo_seq.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/supply.spice
.param count_value=@COUNT@
.param enable_time=20u
* clock stops at 400 us, settle falls near 130 us
.param clock_delay=0
.param clock_pulses=40
.include @ROOT@/benches/sequencer.spice

* 1 mVpp 5 kHz tone from the enable edge
vdiff d 0 dc 0 sin(0 0.5m 5k {enable_time})
vcommon c 0 {vdd/2}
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
echo "wake_tran: count @COUNT@, enable at 20 us"
save v(d) v(outp) v(outn) v(settle) v(ready)
tran 0.5u @STOP@ 0 0.5u
let vin = v(d)
wrdata wake_@COUNT@.txt vin v(outp) v(outn) v(settle) v(ready)
.endc
.end
