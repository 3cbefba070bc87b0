model closed loop: operating point and differential transfer in both ranges
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/gaivo_top.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/supply.spice
.param range_level={vdd}

* differential source through the electrodes
vdiff d 0 dc 0 ac 1
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 {range_level}
Rrange range_src range 10k
vsettle settle_src 0 0
Rsettle settle_src settle 10k
vboost boost_src 0 0
Rboost boost_src boost 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0

* high range
echo "closed_loop: high range"
op
let vcm = (v(outp) + v(outn)) / 2
let line2 = v(vrep)
let line3 = v(xdut.vb3)
let line4 = v(xdut.vb4)
let gate1 = (v(xdut.g1p) + v(xdut.g1n)) / 2
let gate2 = (v(xdut.g2p) + v(xdut.g2n)) / 2
let gate3 = (v(xdut.g3p) + v(xdut.g3n)) / 2
let gate4 = (v(xdut.g4p) + v(xdut.g4n)) / 2
print vcm line2 line3 line4 gate1 gate2 gate3 gate4 > op_hi.txt
ac dec 20 0.01 1meg
let transfer = v(outp) - v(outn)
wrdata ac_hi.txt transfer

* low range
echo "closed_loop: low range"
alterparam range_level=0
reset
op
let vcm = (v(outp) + v(outn)) / 2
let line2 = v(vrep)
let line3 = v(xdut.vb3)
let line4 = v(xdut.vb4)
let gate1 = (v(xdut.g1p) + v(xdut.g1n)) / 2
let gate2 = (v(xdut.g2p) + v(xdut.g2n)) / 2
let gate3 = (v(xdut.g3p) + v(xdut.g3n)) / 2
let gate4 = (v(xdut.g4p) + v(xdut.g4n)) / 2
print vcm line2 line3 line4 gate1 gate2 gate3 gate4 > op_lo.txt
ac dec 20 0.01 1meg
let transfer = v(outp) - v(outn)
wrdata ac_lo.txt transfer
.endc
.end
