loop_settle_hi: phase margin of the replica loop during fast-settle, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include benches/fixture.spice
.include benches/supply.spice
.param range_level={vdd}
.include benches/loop_settle.spice
.end
