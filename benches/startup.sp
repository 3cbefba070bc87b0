startup: 1 ms supply ramp from 0 V with en low, then enable, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice
.param count_value=6
.param enable_time=1.05m

* supply ramp, every node starts discharged
vdd vdd 0 pwl(0 0 1m {vdd})
vbench vbench 0 {vdd}
Xreference vdd vbench ibias bench_reference
* clock stops at 1.4 ms, settle falls near 1.17 ms
* The sequencer is held in reset while en is low, so the clock starts 150 us
* before enable.
.param clock_delay=0.9m
.param clock_pulses=50
.include benches/sequencer.spice
.include benches/settled.spice

vdiff d 0 0
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* en rises once vdd is in range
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
op
let mid_final = v(xsettled.xota.vmid)
let cm_final = (v(outp_settled) + v(outn_settled)) / 2
let current_final = -i(vddsettled)
print mid_final > final.txt
print cm_final >> final.txt
print current_final >> final.txt
save v(xdut.xota.vmid) v(outp) v(outn) i(vdd) v(settle)
tran 1u 1.8m 0 1u
let mid = v(xdut.xota.vmid)
let cm = (v(outp) + v(outn)) / 2
let current = -i(vdd)
wrdata startup.txt mid cm current v(settle)
.endc
.end
