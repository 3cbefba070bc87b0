* GAIVO gate-bias watch on the bias block's own lines
* The including deck sets range_level, boost_end, release (fall of settle), start
* (first ramp) and ramp (time for 90 mV).

.include benches/supply.spice

* Enable at 10 us, then boost and settle as the sequencer drives them, boost
* falling four steps ahead of settle
ven en_src 0 pwl(0 0 10u 0 10.05u {vdd})
ren en_src en 10k
vrange range_src 0 {range_level * vdd}
rrange range_src range 10k
vboost boost_src 0 pwl(0 {vdd} {boost_end} {vdd} {boost_end + 50n} 0)
rboost boost_src boost 10k
vsettle settle_src 0 pwl(0 {vdd} {release} {vdd} {release + 50n} 0)
rsettle settle_src settle 10k

* Real lines from the bias block, replica loop closed onto vb2
xbias vdd 0 ibias en range boost vref vbn vb2 vb3 vb4 vbc5 vbc6 ready_bias vb2 gaivo_bias

* Shift each watched line against its dummy
* Out to +90 mV and back, then out to -90 mV and back, first vb3, then vb4.
* The dummies hold the level of the release for about a second.
vshift3 vb3_watch vb3 pwl(0 0 {start} 0 {start + ramp} 90m {start + 2 * ramp} 0
+ {start + 3 * ramp} -90m {start + 4 * ramp} 0)
vshift4 vb4_watch vb4 pwl(0 0 {start + 4 * ramp} 0 {start + 5 * ramp} 90m {start + 6 * ramp} 0
+ {start + 7 * ramp} -90m {start + 8 * ramp} 0)
xdut vdd 0 en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3_watch vb4_watch
+ vbn ready_bias ready gaivo_settle

* Load the gates and outputs as the front end does
cg1p g1p 0 2p
cg1n g1n 0 2p
cg2p g2p 0 2p
cg2n g2n 0 2p
cg3p g3p 0 2p
cg3n g3n 0 2p
cg4p g4p 0 2p
cg4n g4n 0 2p
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
cready ready 0 20f
