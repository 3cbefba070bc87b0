cmfb_offset: common-mode detector offset of the CMFB
.include cells/gaivo_cmfb.spice
.include benches/fixture.spice

* Hold outp and outn apart by the 0.1 V single-ended swing of the headroom budget
.param swing=0.2

* Supply and the 50 nA reference diode on vbn
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xreference vdd vbench iref bench_reference
vreference iref vbn 0
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Half supply for vref from a divider
rtop vdd vref 10Meg
rbottom vref 0 10Meg

* Output common mode swept around half supply, through the output resistance
vhalf half 0 {vdd/2}
vsweep common half 0
vswing_p drive_p common {swing/2}
vswing_n common drive_n {swing/2}
rout_p drive_p outp 1Meg
rout_n drive_n outn 1Meg

xdut vdd 0 outp outn vref vcmc vbn gaivo_cmfb

* Load vcmc with the OTA's twenty top-tail units, drains at the top node
XMtt0 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt1 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt2 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt3 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt4 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt5 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt6 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt7 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt8 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt9 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt10 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt11 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt12 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt13 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt14 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt15 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt16 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt17 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt18 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt19 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtop top 0 {vdd-0.2}

.control
set num_threads=1

* The detector is balanced where its two diode loads, Md on vcmc and Mdd on
* dummy, carry equal currents, which for two equal devices is equal voltage.
echo "cmfb_offset: common mode swept at zero swing"
alterparam swing=0
reset
dc vsweep -0.05 0.05 0.0005
let balance = v(vcmc) - v(xdut.dummy)
let vref_shift = v(vref) - v(half)
let top_current = i(vtop)
let top_slope = deriv(top_current)
meas dc balance_zero when balance=0 cross=1
meas dc vref_zero find vref_shift at=0
meas dc top_gm find top_slope when balance=0 cross=1
let offset_mv = (balance_zero - vref_zero) * 1000
let top_gm_us = top_gm * 1e6
print offset_mv top_gm_us

echo "cmfb_offset: common mode swept at full swing"
alterparam swing=0.2
reset
dc vsweep -0.05 0.05 0.0005
let balance = v(vcmc) - v(xdut.dummy)
let vref_shift = v(vref) - v(half)
meas dc balance_swing when balance=0 cross=1
meas dc vref_swing find vref_shift at=0
let swing_offset_mv = (balance_swing - vref_swing) * 1000
print swing_offset_mv
.endc
.end
