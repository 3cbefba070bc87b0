supply_step_down: 50 mV supply step down in 20 us while running, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice
.param step_down=1
.param quiet_reference=0
.include benches/supply_step.spice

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
