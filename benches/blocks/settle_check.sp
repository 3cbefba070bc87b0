* GAIVO fast-settle switch block check

* Run from a folder that holds the corner's model header as corner.spice.
.include corner.spice
.include ../../cells/gaivo_capnet.spice
.include ../../cells/gaivo_settle.spice

* Lower gmin from 1e-12, which would shunt the open switches. The operating point
* at ss needs 1e-14 to converge.
.param gmin_value={vdd < 1.7 ? 1e-14 : 1e-15}
.option gmin={gmin_value} abstol=1e-16

.param vout={vdd/2}
.param vline2={vdd < 1.7 ? 0.3 : (vdd > 1.9 ? 0.6 : 0.45)}
.param vline3={vdd < 1.7 ? 1.3 : (vdd > 1.9 ? 1.35 : 1.3)}
.param vline4={vdd < 1.7 ? 0.8 : (vdd > 1.9 ? 1.2 : 1.0)}
.param en_level={vdd} settle_level=0 iload=10u rtie=1e16

* Supply the outputs and bias lines
vsupply vdd 0 {vdd}
vsupply_dut vdd_dut 0 {vdd}
vout_p outp 0 {vout}
vout_n outn 0 {vout}
vb2 vb2 0 {vline2}
vb3 vb3 0 {vline3}
vb4 vb4 0 {vline4}
vhigh high 0 {vdd}

* Hold the gates of the switches under test
ven en 0 {en_level}
vsettle settle 0 {settle_level}
vg_g1p g1p 0 dc {vout} ac 1
vg_g1n g1n 0 dc {vout} ac 1
vg_g2p g2p 0 dc {vline2} ac 1
vg_g2n g2n 0 dc {vline2} ac 1
vg_g3p g3p 0 dc {vline3} ac 1
vg_g3n g3n 0 dc {vline3} ac 1
vg_g4p g4p 0 dc {vline4} ac 1
vg_g4n g4n 0 dc {vline4} ac 1
xdut vdd_dut 0 en settle rail g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3 vb4 0 0 watch_ready gaivo_settle

* Load the sequencer rail, or tie it to vss in power-down
iload rail 0 {iload}
vtie rail tie 0
rtie tie 0 {rtie}

* Release switches on a network at 2 us
vsettle_step step 0 pwl(0 {vdd} 2u {vdd} 2.05u 0)
rsettle_step step j_settle 1k
vin_common j_in 0 {vout}
relectrode_p j_in j_inp 10k
relectrode_n j_in j_inn 10k
xjnet vdd 0 j_inp j_inn outp outn j_g1p j_g1n j_g2p j_g2n j_g3p j_g3n j_g4p j_g4n vb2 vb3 vb4 high gaivo_capnet
xjswitch vdd 0 high j_settle j_rail j_g1p j_g1n j_g2p j_g2n j_g3p j_g3n j_g4p j_g4n outp outn vb2 vb3 vb4 0 0 j_ready gaivo_settle

* Load the gates with an estimate of the OTA input capacitance
cota_g1p j_g1p 0 0.2p
cota_g1n j_g1n 0 0.2p
cota_g2p j_g2p 0 0.2p
cota_g2n j_g2n 0 0.2p
cota_g3p j_g3p 0 0.2p
cota_g3n j_g3n 0 0.2p
cota_g4p j_g4p 0 0.2p
cota_g4n j_g4n 0 0.2p

.control
set num_threads=1
* Stop on a failed operating point instead of falling back to a transient one.
optran 1 1 1 0 0 0

echo "settle_check: switches open, leakage onto the gate nodes"
op
let leak_g1p = -i(vg_g1p)
let leak_g1n = -i(vg_g1n)
let leak_g2p = -i(vg_g2p)
let leak_g2n = -i(vg_g2n)
let leak_g3p = -i(vg_g3p)
let leak_g3n = -i(vg_g3n)
let leak_g4p = -i(vg_g4p)
let leak_g4n = -i(vg_g4n)
print leak_g1p leak_g1n leak_g2p leak_g2n leak_g3p leak_g3n leak_g4p leak_g4n
let header_drop_mv = (v(vdd_dut) - v(rail))*1000
print header_drop_mv
ac lin 1 1e-4 1e-4
let roff_g1p = 1/real(-i(vg_g1p))
let roff_g2p = 1/real(-i(vg_g2p))
let roff_g3p = 1/real(-i(vg_g3p))
let roff_g4p = 1/real(-i(vg_g4p))
print roff_g1p roff_g2p roff_g3p roff_g4p

echo "settle_check: switches closed, on-resistance"
alterparam settle_level={vdd}
reset
ac lin 1 1 1
let ron_g1p = 1/real(-i(vg_g1p))
let ron_g1n = 1/real(-i(vg_g1n))
let ron_g2p = 1/real(-i(vg_g2p))
let ron_g3p = 1/real(-i(vg_g3p))
let ron_g4p = 1/real(-i(vg_g4p))
print ron_g1p ron_g1n ron_g2p ron_g3p ron_g4p

echo "settle_check: power-down, settle at half supply, rail tied to vss"
alterparam en_level=0
alterparam settle_level={vdd/2}
alterparam iload=0
alterparam rtie=1
reset
tran 10n 6u
meas tran pd_supply avg i(vsupply_dut) from=4u to=6u
let pd_supply_na = -pd_supply*1e9
meas tran header_current avg i(vtie) from=4u to=6u
let header_leak_na = header_current*1e9
print pd_supply_na header_leak_na

echo "settle_check: charge injection on release"
meas tran before_g1p find v(j_g1p) at=1.9u
meas tran after_g1p find v(j_g1p) at=5u
meas tran before_g1n find v(j_g1n) at=1.9u
meas tran after_g1n find v(j_g1n) at=5u
meas tran before_g2p find v(j_g2p) at=1.9u
meas tran after_g2p find v(j_g2p) at=5u
meas tran before_g3p find v(j_g3p) at=1.9u
meas tran after_g3p find v(j_g3p) at=5u
meas tran before_g4p find v(j_g4p) at=1.9u
meas tran after_g4p find v(j_g4p) at=5u
meas tran before_g4n find v(j_g4n) at=1.9u
meas tran after_g4n find v(j_g4n) at=5u
let step_g1p_mv = (after_g1p - before_g1p)*1000
let step_g1n_mv = (after_g1n - before_g1n)*1000
let step_g2p_mv = (after_g2p - before_g2p)*1000
let step_g3p_mv = (after_g3p - before_g3p)*1000
let step_g4p_mv = (after_g4p - before_g4p)*1000
let step_g4n_mv = (after_g4n - before_g4n)*1000
print step_g1p_mv step_g1n_mv step_g2p_mv step_g3p_mv step_g4p_mv step_g4n_mv
.endc
.end
