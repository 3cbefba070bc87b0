supply_step_quiet: 50 mV supply step down with the reference's gate supply held, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice
.param step_down=1
.param quiet_reference=1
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
