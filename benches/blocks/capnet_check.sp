* GAIVO capacitor network block check

* Run from a folder that holds the corner's model header as corner.spice.
.include corner.spice
.include ../../cells/gaivo_capnet.spice
.include ../../cells/gaivo_settle.spice

* Lower gmin from 1e-12, which would shunt every pseudo-resistor junction. The
* operating point at ss needs 1e-14 to converge, and the gates' DC paths there
* read as that limit.
.param gmin_value={vdd < 1.7 ? 1e-14 : 1e-15}
.option gmin={gmin_value} abstol=1e-16

.param vout={vdd/2}
.param vline2={vdd < 1.7 ? 0.3 : (vdd > 1.9 ? 0.6 : 0.45)}
.param vline3={vdd < 1.7 ? 1.3 : (vdd > 1.9 ? 1.35 : 1.3)}
.param vline4={vdd < 1.7 ? 0.8 : (vdd > 1.9 ? 1.2 : 1.0)}
.param dv=0 range_level=0

* Supply the outputs and bias lines
vsupply vdd 0 {vdd}
vout_p outp 0 {vout}
vout_n outn 0 {vout}
vb2 vb2 0 {vline2}
vb3 vb3 0 {vline3}
vb4 vb4 0 {vline4}
vhigh high 0 {vdd}
vlow low 0 0
vcommon common 0 {vout}

* Hold the gates of a bare network
vr_g1p r_g1p 0 dc {vout+dv} ac 1
vr_g1n r_g1n 0 dc {vout+dv} ac 1
vr_g2p r_g2p 0 dc {vline2+dv} ac 1
vr_g2n r_g2n 0 dc {vline2+dv} ac 1
vr_g3p r_g3p 0 dc {vline3+dv} ac 1
vr_g3n r_g3n 0 dc {vline3+dv} ac 1
vr_g4p r_g4p 0 dc {vline4+dv} ac 1
vr_g4n r_g4n 0 dc {vline4+dv} ac 1
xres vdd 0 common common outp outn r_g1p r_g1n r_g2p r_g2n r_g3p r_g3n r_g4p r_g4n vb2 vb3 vb4 high gaivo_capnet

* Hold the gates of a network with open settle switches
vq_g1p q_g1p 0 dc {vout} ac 1
vq_g1n q_g1n 0 dc {vout} ac 1
vq_g2p q_g2p 0 dc {vline2} ac 1
vq_g2n q_g2n 0 dc {vline2} ac 1
vq_g3p q_g3p 0 dc {vline3} ac 1
vq_g3n q_g3n 0 dc {vline3} ac 1
vq_g4p q_g4p 0 dc {vline4} ac 1
vq_g4n q_g4n 0 dc {vline4} ac 1
xqnet vdd 0 common common outp outn q_g1p q_g1n q_g2p q_g2n q_g3p q_g3n q_g4p q_g4n vb2 vb3 vb4 high gaivo_capnet
xqopen vdd 0 high low q_vddl q_g1p q_g1n q_g2p q_g2n q_g3p q_g3n q_g4p q_g4n outp outn vb2 vb3 vb4 0 0 q_ready gaivo_settle

* Feed a network with open settle switches from the electrode model
vin_p in_p 0 dc {vout} ac 0.5
vin_n in_n 0 dc {vout} ac -0.5
relectrode_p in_p t_inp 10k
relectrode_n in_n t_inn 10k
xnet vdd 0 t_inp t_inn outp outn t_g1p t_g1n t_g2p t_g2n t_g3p t_g3n t_g4p t_g4n vb2 vb3 vb4 high gaivo_capnet
xopen vdd 0 high low t_vddl t_g1p t_g1n t_g2p t_g2n t_g3p t_g3n t_g4p t_g4n outp outn vb2 vb3 vb4 0 0 t_ready gaivo_settle
.nodeset v(t_g1p)={vout} v(t_g1n)={vout} v(t_g2p)={vline2} v(t_g2n)={vline2}
.nodeset v(t_g3p)={vline3} v(t_g3n)={vline3} v(t_g4p)={vline4} v(t_g4n)={vline4}

* Load the gates with an estimate of the OTA input capacitance
cota_g1p t_g1p 0 0.2p
cota_g1n t_g1n 0 0.2p
cota_g2p t_g2p 0 0.2p
cota_g2n t_g2n 0 0.2p
cota_g3p t_g3p 0 0.2p
cota_g3n t_g3n 0 0.2p
cota_g4p t_g4p 0 0.2p
cota_g4n t_g4n 0 0.2p

* Drive the outputs of a network on its own supply
vsupply_load vdd_load 0 {vdd}
vload_p l_outp 0 dc {vout} ac 1
vload_n l_outn 0 dc {vout} ac 1
vload_gate l_gate 0 {vout}
vrange l_range 0 {range_level}
xload vdd_load 0 common common l_outp l_outn l_gate l_gate vb2 vb2 vb3 vb3 vb4 vb4 vb2 vb3 vb4 l_range gaivo_capnet

* Estimate the pseudo-resistor well leakage on a 5 um2 well
vwell well 0 {vline3}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area=5 perim=10
vgmin gmin_level 0 {gmin_value}

.control
set num_threads=1
* Stop on a failed operating point instead of falling back to a transient one.
optran 1 1 1 0 0 0

echo "capnet_check: operating point"
op
let offset_g1p = v(t_g1p) - v(outp)
let offset_g1n = v(t_g1n) - v(outn)
let offset_g2p = v(t_g2p) - v(vb2)
let offset_g2n = v(t_g2n) - v(vb2)
let offset_g3p = v(t_g3p) - v(vb3)
let offset_g3n = v(t_g3n) - v(vb3)
let offset_g4p = v(t_g4p) - v(vb4)
let offset_g4n = v(t_g4n) - v(vb4)
print offset_g1p offset_g1n offset_g2p offset_g2n offset_g3p offset_g3n offset_g4p offset_g4n
* Subtract the gmin that ngspice places across the diode.
let well_leak = -i(vwell) - v(gmin_level)*v(well)
print well_leak
set well_leak_value = $&well_leak

echo "capnet_check: pseudo-resistance at 0.1 mHz"
ac lin 1 1e-4 1e-4
let r_g1p = 1/real(-i(vr_g1p))
let r_g1n = 1/real(-i(vr_g1n))
let r_g2p = 1/real(-i(vr_g2p))
let r_g2n = 1/real(-i(vr_g2n))
let r_g3p = 1/real(-i(vr_g3p))
let r_g3n = 1/real(-i(vr_g3n))
let r_g4p = 1/real(-i(vr_g4p))
let r_g4n = 1/real(-i(vr_g4n))
print r_g1p r_g1n r_g2p r_g2n r_g3p r_g3n r_g4p r_g4n
let reff_g1p = 1/real(-i(vq_g1p))
let reff_g2p = 1/real(-i(vq_g2p))
let reff_g3p = 1/real(-i(vq_g3p))
let reff_g4p = 1/real(-i(vq_g4p))
print reff_g1p reff_g2p reff_g3p reff_g4p
* The well draws its leakage through both halves of the pair, and the open
* switch shunts the gate half.
let half_g3p = r_g3p / 2
let switch_g3p = 1/(1/reff_g3p - 1/r_g3p)
let well_shift_mv = 1000 * $well_leak_value * half_g3p * switch_g3p / (2*half_g3p + switch_g3p)
print well_shift_mv

echo "capnet_check: pseudo-resistance at +50 mV and -50 mV"
alterparam dv=0.05
reset
op
let rplus_g1p = 0.05/(-i(vr_g1p))
let rplus_g2p = 0.05/(-i(vr_g2p))
let rplus_g3p = 0.05/(-i(vr_g3p))
let rplus_g4p = 0.05/(-i(vr_g4p))
print rplus_g1p rplus_g2p rplus_g3p rplus_g4p
alterparam dv=-0.05
reset
op
let rminus_g1p = -0.05/(-i(vr_g1p))
let rminus_g2p = -0.05/(-i(vr_g2p))
let rminus_g3p = -0.05/(-i(vr_g3p))
let rminus_g4p = -0.05/(-i(vr_g4p))
print rminus_g1p rminus_g2p rminus_g3p rminus_g4p
alterparam dv=0
reset

echo "capnet_check: input to gate transfer"
ac dec 10 1e-5 1e5
let transfer_g1p = mag(v(t_g1p)/v(t_inp))
let transfer_g2p = mag(v(t_g2p)/v(t_inp))
let transfer_g3p = mag(v(t_g3p)/v(t_inp))
let transfer_g4p = mag(v(t_g4p)/v(t_inp))
let transfer_g1n = mag(v(t_g1n)/v(t_inn))
meas ac transfer_1khz_g1p find transfer_g1p at=1e3
meas ac transfer_1khz_g2p find transfer_g2p at=1e3
meas ac transfer_1khz_g3p find transfer_g3p at=1e3
meas ac transfer_1khz_g4p find transfer_g4p at=1e3
meas ac transfer_1khz_g1n find transfer_g1n at=1e3
let edge_g1p = 0.7071 * transfer_1khz_g1p
let edge_g2p = 0.7071 * transfer_1khz_g2p
meas ac corner_g1p_hz when transfer_g1p=edge_g1p rise=1
meas ac corner_g2p_hz when transfer_g2p=edge_g2p rise=1

echo "capnet_check: output load, high range"
alterparam range_level={vdd}
reset
op
let load_dc_high = -i(vload_p)
let load_supply_high_na = -i(vsupply_load)*1e9
print load_dc_high load_supply_high_na
ac lin 1 1e3 1e3
let c_high_pf = imag(-i(vload_p))/(2*pi*1e3)*1e12
let follow_high = mag(v(xload.low_p)/v(l_outp))
print c_high_pf follow_high
set c_high_value = $&c_high_pf
set follow_value = $&follow_high

echo "capnet_check: output load, low range"
alterparam range_level=0
reset
op
let load_dc_low = -i(vload_p)
let load_supply_low_na = -i(vsupply_load)*1e9
print load_dc_low load_supply_low_na
ac lin 1 1e3 1e3
let c_low_pf = imag(-i(vload_p))/(2*pi*1e3)*1e12
let c_added_pf = c_low_pf - $c_high_value
let open_switch_load_ff = c_added_pf * (1 - $follow_value) * 1000
print c_low_pf c_added_pf open_switch_load_ff
ac dec 20 1e3 1e10
let h_switch = mag(v(xload.low_p)/v(l_outp))
meas ac switch_pole_hz when h_switch=0.7071 rise=1
.endc
.end
