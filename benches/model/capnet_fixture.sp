model capacitor network fixture: input, feedback, gate and load capacitance per side
.include @HEADER@
.include @NETLIST@
@PARAMS@
.param range_level={vdd}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 0
vrange range 0 {range_level}

* Hold the bias lines and the input common mode
vb2 vb2 0 {range_level > 0 ? line2_hi : line2_lo}
vb3 vb3 0 {range_level > 0 ? line3_hi : line3_lo}
vb4 vb4 0 {range_level > 0 ? line4_hi : line4_lo}
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0 180

* Hold the gates and both outputs at the closed loop's levels
vg1p g1p 0 dc {range_level > 0 ? gate1_hi : gate1_lo} ac 0
vg1n g1n 0 dc {range_level > 0 ? gate1_hi : gate1_lo} ac 0 180
vg2p g2p 0 dc {range_level > 0 ? gate2_hi : gate2_lo} ac 0
vg2n g2n 0 dc {range_level > 0 ? gate2_hi : gate2_lo} ac 0 180
vg3p g3p 0 dc {range_level > 0 ? gate3_hi : gate3_lo} ac 0
vg3n g3n 0 dc {range_level > 0 ? gate3_hi : gate3_lo} ac 0 180
vg4p g4p 0 dc {range_level > 0 ? gate4_hi : gate4_lo} ac 0
vg4n g4n 0 dc {range_level > 0 ? gate4_hi : gate4_lo} ac 0 180
voutp outp 0 dc {range_level > 0 ? vcm_hi : vcm_lo} ac 0
voutn outn 0 dc {range_level > 0 ? vcm_hi : vcm_lo} ac 0 180

Xcapnet vdd 0 inp inn outp outn g1p g1n g2p g2n g3p g3n g4p g4n vb2 vb3 vb4 range gaivo_capnet
Xsettle vdd 0 en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3 vb4 0 0 watch_ready gaivo_settle

.control
set num_threads=1
optran 1 1 1 0 0 0

echo "capnet_fixture: input capacitance"
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac lin 1 1e3 1e3
let cs = 2 * imag(i(vg1p) + i(vg2p) + i(vg3p) + i(vg4p)) / (2 * pi * 1e3)
print cs > capnet.txt
alter vinp acmag = 0
alter vinn acmag = 0

echo "capnet_fixture: feedback and load capacitance, high range"
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac lin 1 1e3 1e3
let cf = 2 * imag(i(vg1p) + i(vg2p) + i(vg3p) + i(vg4p)) / (2 * pi * 1e3)
let c_out_hi = -2 * imag(i(voutp)) / (2 * pi * 1e3)
print cf c_out_hi >> capnet.txt
alter voutp acmag = 0
alter voutn acmag = 0

echo "capnet_fixture: gate capacitance"
alter vg1p acmag = 0.5
alter vg2p acmag = 0.5
alter vg3p acmag = 0.5
alter vg4p acmag = 0.5
alter vg1n acmag = 0.5
alter vg2n acmag = 0.5
alter vg3n acmag = 0.5
alter vg4n acmag = 0.5
ac lin 1 1e3 1e3
let c_gate = -2 * imag(i(vg1p) + i(vg2p) + i(vg3p) + i(vg4p)) / (2 * pi * 1e3)
print c_gate >> capnet.txt
alter vg1p acmag = 0
alter vg2p acmag = 0
alter vg3p acmag = 0
alter vg4p acmag = 0
alter vg1n acmag = 0
alter vg2n acmag = 0
alter vg3n acmag = 0
alter vg4n acmag = 0

echo "capnet_fixture: load capacitance, low range"
alterparam range_level=0
reset
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac lin 1 1e3 1e3
let c_out_lo = -2 * imag(i(voutp)) / (2 * pi * 1e3)
print c_out_lo >> capnet.txt
.endc
.end
