bias_boost: bias lines with boost high against the same lines at the normal current, both ranges
.include cells/gaivo_bias.spice
.include benches/fixture.spice

* Supply and the 50 nA reference
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xreference vdd vbench ibias bench_reference

* Enable at 10 us. Low range to 4 ms, then high range. In each range boost is
* high for about 1 ms, as the sequencer holds it during a wake-up, and low for
* the 3 ms after, in which the lines reach their normal levels.
ven en_src 0 pwl(0 0 10u 0 10.05u {vdd})
ren en_src en 10k
vrange range_src 0 pwl(0 0 4000u 0 4000.05u {vdd})
rrange range_src range 10k
vboost boost_src 0 pwl(0 0 10u 0 10.05u {vdd} 1000u {vdd} 1000.05u 0
+ 4010u 0 4010.05u {vdd} 5000u {vdd} 5000.05u 0)
rboost boost_src boost 10k

* Close the replica loop as the top level does, vrep onto the vb2 line
xdut vdd 0 ibias en range boost vref vbn vline2 vb3 vb4 vbc5 vbc6 ready vline2 gaivo_bias

* Line loads as in bias_replica: the core's gates hang on vb2, vb3 and vb4
* while fast-settle holds
cvbn vbn 0 0.5p
cvb2 vline2 0 1p
cvb3 vb3 0 1p
cvb4 vb4 0 1p
cvbc5 vbc5 0 0.15p
cvbc6 vbc6 0 0.1p
cvref vref 0 0.15p
cready ready 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "bias_boost: low range 0 to 4 ms, high range 4 to 8 ms, boost high for the first ms of each"
save v(vline2) v(vb3) v(vb4)
tran 1u 8000u
* post_lines.py averages each line over the last 90 us of boost and of each range
wrdata lines.txt v(vline2) v(vb3) v(vb4)
.endc
.end
