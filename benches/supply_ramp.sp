supply_ramp: supply ramp from 1.98 to 1.62 V in 10 ms while running, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice

* The logic pins stay at 1.8 V. They drive gates only, so 0.18 V above the
* supply at the end of the ramp draws nothing.
vdd vdd 0 pwl(0 1.98 0.4m 1.98 10.4m 1.62)
Ebench vbench 0 vdd 0 1
Xreference vdd vbench ibias bench_reference
* clock stops at 11 ms, 0.6 ms after the ramp ends
.param clock_delay=0
.param clock_pulses=1100
.include benches/running.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn) v(settle)
tran 2u 12.4m 0 2u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout v(settle)
.endc
.end
