bias_replica: replica mid node against vref after enable
.include cells/gaivo_bias.spice
.include benches/fixture.spice

* Supply and the 50 nA reference
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xreference vdd vbench ibias bench_reference

* Enable at 10 us with a 50 ns edge, high range, no boost
ven en_src 0 pwl(0 0 10u 0 10.05u {vdd})
ren en_src en 10k
vrange range_src 0 {vdd}
rrange range_src range 10k
vboost boost_src 0 0
rboost boost_src boost 10k

* Close the replica loop as the top level does, vrep onto the vb2 line
xdut vdd 0 ibias en range boost vref vbn vline2 vb3 vb4 vbc5 vbc6 ready vline2 gaivo_bias

* Load each line with the gates it drives in the front end. While fast-settle
* holds after enable, the core's M2, M3 and M4 gates hang on their lines, about
* 1 pF each.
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
echo "bias_replica: enable at 10 us, run to 400 us"
tran 0.2u 400u

* Average the error over the last 20 us, long after ready
let mid_error = v(xdut.rmid) - v(vref)
meas tran ready_time when v(ready)={vdd/2} rise=1
meas tran mid_error_mean avg mid_error from=380u to=400u
let ready_us = (ready_time - 10u) * 1e6
let mid_error_mv = mid_error_mean * 1000
print ready_us mid_error_mv
.endc
.end
