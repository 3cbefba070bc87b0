ota_tail: bottom-tail mirror ratio against one 50 nA reference unit
.include cells/gaivo_ota.spice

* Take the bias lines from the schematic front end's operating point at each
* corner. With both outputs held, the summing branches absorb any difference
* between the top and bottom tails, so these levels only keep the stack alive.
.param slow={vdd < 1.7 ? 1 : 0} fast={vdd > 1.9 ? 1 : 0}
.param vline2={slow ? 0.32 : (fast ? 0.81 : 0.55)}
.param vline3={slow ? 1.17 : (fast ? 1.24 : 1.22)}
.param vline4={slow ? 0.79 : (fast ? 1.44 : 1.10)}
.param vcascode5={slow ? 1.01 : (fast ? 1.20 : 1.10)}
.param vcascode6={slow ? 0.55 : (fast ? 1.20 : 0.86)}
.param vcommon={slow ? 1.07 : (fast ? 1.73 : 1.39)}

vsupply vdd 0 {vdd}

* reference unit, as the bias block draws it
iref vdd vbtn 50n
XMref vbtn vbtn ref_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_sense ref_source 0 0

* hold the gates and both outputs
vg1p g1p 0 {vdd/2}
vg1n g1n 0 {vdd/2}
vg2p g2p 0 {vline2}
vg2n g2n 0 {vline2}
vg3p g3p 0 {vline3}
vg3n g3n 0 {vline3}
vg4p g4p 0 {vline4}
vg4n g4n 0 {vline4}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vbc5 vbc5 0 {vcascode5}
vbc6 vbc6 0 {vcascode6}
vcmc vcmc 0 {vcommon}

* sense the tail current in the ground lead
vsense vss 0 0
Xdut vdd vss g1p g1n g2p g2n g3p g3n g4p g4n outp outn vcmc vbtn vbc5 vbc6 gaivo_ota

.control
set num_threads=1
* Stop on a failed operating point instead of falling back to a transient one.
optran 1 1 1 0 0 0
echo "ota_tail: operating point"
op
let ratio = i(vsense)/i(vref_sense)
print ratio
.endc
.end
