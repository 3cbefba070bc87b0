* GAIVO replica loop during fast-settle, Tian's probe at the 5T OTA output
* The settle switches hang every M2 and M3 gate on the lines, so the loop that
* holds rmid then drives about 4 pF on vb2. It is run with boost high (the
* first part of fast-settle) and low (the last two steps).

vdiff d 0 dc 0 ac 0
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm, settle closed
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 {range_level}
Rrange range_src range 10k
vsettle settle_src 0 {vdd}
Rsettle settle_src settle 10k
vboost boost_src 0 {vdd}
Rboost boost_src boost 10k

* probe: a 0 V source from the 5T OTA output, a current into it
vreplica vrep vrepf dc 0 ac 0
ireplica 0 vrep dc 0 ac 0

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrepf gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* boost high
op
alter vreplica acmag = 1
ac dec 20 1 100meg
let boost_v1 = v(vrep)
alter vreplica acmag = 0
alter ireplica acmag = 1
ac dec 20 1 100meg
let boost_i2 = i(vreplica)
alter ireplica acmag = 0

* boost low
alter vboost dc = 0
op
alter vreplica acmag = 1
ac dec 20 1 100meg
let settle_v1 = v(vrep)
alter vreplica acmag = 0
alter ireplica acmag = 1
ac dec 20 1 100meg
let settle_i2 = i(vreplica)

let boost_v1 = ac1.boost_v1
let boost_i2 = ac2.boost_i2
let settle_v1 = ac3.settle_v1
wrdata loop.txt boost_v1 boost_i2 settle_v1 settle_i2
.endc
