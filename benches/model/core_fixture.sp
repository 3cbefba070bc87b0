model core fixture: OTA transconductance, output conductance and pin capacitance, loop open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/supply.spice
@PARAMS@
.param range_level={vdd}

* logic pins through 10 kOhm
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 {range_level}
Rrange range_src range 10k
vboost boost_src 0 0
Rboost boost_src boost 10k

* Hold the gates at the closed loop's levels
* The AC magnitudes are set by alter, p and n in opposite phase.
vg1p g1p 0 dc {range_level > 0 ? gate1_hi : gate1_lo} ac 0
vg1n g1n 0 dc {range_level > 0 ? gate1_hi : gate1_lo} ac 0 180
vg2p g2p 0 dc {range_level > 0 ? gate2_hi : gate2_lo} ac 0
vg2n g2n 0 dc {range_level > 0 ? gate2_hi : gate2_lo} ac 0 180
vg3p g3p 0 dc {range_level > 0 ? gate3_hi : gate3_lo} ac 0
vg3n g3n 0 dc {range_level > 0 ? gate3_hi : gate3_lo} ac 0 180
vg4p g4p 0 dc {range_level > 0 ? gate4_hi : gate4_lo} ac 0
vg4n g4n 0 dc {range_level > 0 ? gate4_hi : gate4_lo} ac 0 180

* Hold both outputs at the closed loop's common mode
voutp outp 0 dc {range_level > 0 ? vcm_hi : vcm_lo} ac 0
voutn outn 0 dc {range_level > 0 ? vcm_hi : vcm_lo} ac 0 180

Xota vdd 0 g1p g1n g2p g2n g3p g3n g4p g4n outp outn vcmc vbn vbc5 vbc6 gaivo_ota
Xcmfb vdd 0 outp outn vref vcmc vbn gaivo_cmfb
Xbias vdd 0 ibias en range boost vref vbn vb2 vb3 vb4 vbc5 vbc6 ready vb2 gaivo_bias

.control
set num_threads=1
optran 1 1 1 0 0 0
echo "core_fixture: high range" 
op
let line2_hi = v(vb2)
let line3_hi = v(vb3)
let line4_hi = v(vb4)
print line2_hi line3_hi line4_hi >> core.txt

* drive the gates differentially
alter vg1p acmag = 0.5
alter vg2p acmag = 0.5
alter vg3p acmag = 0.5
alter vg4p acmag = 0.5
alter vg1n acmag = 0.5
alter vg2n acmag = 0.5
alter vg3n acmag = 0.5
alter vg4n acmag = 0.5
ac lin 1 100 100
let gm_hi = -2 * real(i(voutp))
let c_gate_hi = -2 * imag(i(vg1p) + i(vg2p) + i(vg3p) + i(vg4p)) / (2 * pi * 100)
print gm_hi c_gate_hi >> core.txt
alter vg1p acmag = 0
alter vg2p acmag = 0
alter vg3p acmag = 0
alter vg4p acmag = 0
alter vg1n acmag = 0
alter vg2n acmag = 0
alter vg3n acmag = 0
alter vg4n acmag = 0

* drive the outputs differentially
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac lin 1 100 100
let go_hi = -2 * real(i(voutp))
let c_out_hi = -2 * imag(i(voutp)) / (2 * pi * 100)
print go_hi c_out_hi >> core.txt
alter voutp acmag = 0
alter voutn acmag = 0

echo "core_fixture: low range"
alterparam range_level=0
reset
op
let line2_lo = v(vb2)
let line3_lo = v(vb3)
let line4_lo = v(vb4)
print line2_lo line3_lo line4_lo >> core.txt

* drive the gates differentially
alter vg1p acmag = 0.5
alter vg2p acmag = 0.5
alter vg3p acmag = 0.5
alter vg4p acmag = 0.5
alter vg1n acmag = 0.5
alter vg2n acmag = 0.5
alter vg3n acmag = 0.5
alter vg4n acmag = 0.5
ac lin 1 100 100
let gm_lo = -2 * real(i(voutp))
let c_gate_lo = -2 * imag(i(vg1p) + i(vg2p) + i(vg3p) + i(vg4p)) / (2 * pi * 100)
print gm_lo c_gate_lo >> core.txt
alter vg1p acmag = 0
alter vg2p acmag = 0
alter vg3p acmag = 0
alter vg4p acmag = 0
alter vg1n acmag = 0
alter vg2n acmag = 0
alter vg3n acmag = 0
alter vg4n acmag = 0

* drive the outputs differentially
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac lin 1 100 100
let go_lo = -2 * real(i(voutp))
let c_out_lo = -2 * imag(i(voutp)) / (2 * pi * 100)
print go_lo c_out_lo >> core.txt
alter voutp acmag = 0
alter voutn acmag = 0
.endc
.end
