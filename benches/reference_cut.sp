reference_cut: reference current cut for 1 ms and restored while running, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
Ebench vbench 0 vdd 0 1

* reference mirror whose input current stops from 0.4 to 1.4 ms, 20 us edges
XMin gate gate vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iin gate 0 pwl(0 50n 0.4m 50n 0.42m 0 1.4m 0 1.42m 50n)
XMout ibias gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock stops at 2 ms, the restart after the reference returns releases settle
* near 1.6 ms
.param clock_delay=0
.param clock_pulses=200
.include benches/running.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn) v(settle)
tran 2u 3.42m 0 2u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout v(settle)
.endc
.end
