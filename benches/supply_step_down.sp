supply_step_down: 50 mV supply step down in 20 us while running, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice

* step between the corner's supply and 50 mV toward the middle of the range
.param vother={vdd < 1.8 ? vdd + 0.05 : vdd - 0.05}
.param vlow={min(vdd, vother)}
.param vhigh={max(vdd, vother)}
vdd vdd 0 pwl(0 {vhigh} 0.4m {vhigh} 0.42m {vlow})
Ebench vbench 0 vdd 0 1
Xreference vdd vbench ibias bench_reference
.include benches/running.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(outp) v(outn) v(settle)
tran 2u 2.42m 0 2u
let vin = v(d)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout v(settle)
.endc
.end
