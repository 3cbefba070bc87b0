* GAIVO capacitor network

.subckt gaivo_capnet vdd vss inp inn outp outn g1p g1n g2p g2n g3p g3n g4p g4n vb2 vb3 vb4 range

* Every gate capacitor is built from one 0.1 pF square unit, so Cs/Cf stays 20
* whatever the plate edge does at a corner. The units are written out because
* m copies of a kit capacitor share one mismatch draw.

* Couple g1p to inp
xcs_g1p_01 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_02 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_03 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_04 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_05 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_06 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_07 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_08 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_09 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_10 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_11 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_12 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_13 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_14 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_15 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_16 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_17 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_18 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_19 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1p_20 g1p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g1p from outp
xcf_g1p g1p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g1n to inn
xcs_g1n_01 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_02 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_03 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_04 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_05 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_06 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_07 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_08 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_09 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_10 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_11 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_12 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_13 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_14 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_15 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_16 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_17 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_18 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_19 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g1n_20 g1n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g1n from outn
xcf_g1n g1n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g2p to inp
xcs_g2p_01 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_02 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_03 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_04 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_05 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_06 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_07 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_08 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_09 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_10 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_11 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_12 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_13 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_14 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_15 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_16 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_17 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_18 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_19 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2p_20 g2p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g2p from outp
xcf_g2p g2p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g2n to inn
xcs_g2n_01 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_02 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_03 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_04 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_05 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_06 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_07 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_08 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_09 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_10 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_11 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_12 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_13 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_14 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_15 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_16 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_17 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_18 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_19 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g2n_20 g2n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g2n from outn
xcf_g2n g2n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g3p to inp
xcs_g3p_01 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_02 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_03 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_04 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_05 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_06 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_07 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_08 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_09 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_10 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_11 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_12 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_13 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_14 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_15 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_16 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_17 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_18 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_19 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3p_20 g3p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g3p from outp
xcf_g3p g3p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g3n to inn
xcs_g3n_01 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_02 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_03 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_04 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_05 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_06 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_07 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_08 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_09 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_10 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_11 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_12 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_13 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_14 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_15 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_16 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_17 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_18 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_19 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g3n_20 g3n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g3n from outn
xcf_g3n g3n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g4p to inp
xcs_g4p_01 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_02 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_03 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_04 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_05 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_06 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_07 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_08 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_09 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_10 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_11 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_12 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_13 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_14 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_15 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_16 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_17 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_18 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_19 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4p_20 g4p inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g4p from outp
xcf_g4p g4p outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Couple g4n to inn
xcs_g4n_01 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_02 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_03 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_04 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_05 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_06 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_07 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_08 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_09 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_10 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_11 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_12 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_13 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_14 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_15 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_16 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_17 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_18 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_19 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_g4n_20 g4n inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feed back g4n from outn
xcf_g4n g4n outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Load the gate nodes
* This is an estimate of plate and wire capacitance (2% of the 2.1 pF of MIM
* plus 10 fF), held until the network is drawn.
cpar_g1p g1p vss 52f
cpar_g1n g1n vss 52f
cpar_g2p g2p vss 52f
cpar_g2n g2n vss 52f
cpar_g3p g3p vss 52f
cpar_g3n g3n vss 52f
cpar_g4p g4p vss 52f
cpar_g4n g4n vss 52f

* Set the gate DC through pseudo-resistors
* Each is a back-to-back pfet_01v8 pair with gates, sources and well on its mid
* node. L = 0.4 gives about 5e11 Ohm at ff and 70 C, ten times the 5e10 Ohm that
* the lower band edge needs, which leaves room for mismatch and for the settle
* switch junctions in parallel. Minimum W keeps the junctions small.
* The mid-node well junction to the substrate is not in this netlist. ngspice puts
* gmin across every diode, and on this node that would shift the gate further than
* the real leakage does, so the capnet check estimates that leakage instead.
xpr_g1p_gate g1p mid_g1p mid_g1p mid_g1p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g1p_line outp mid_g1p mid_g1p mid_g1p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g1n_gate g1n mid_g1n mid_g1n mid_g1n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g1n_line outn mid_g1n mid_g1n mid_g1n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g2p_gate g2p mid_g2p mid_g2p mid_g2p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g2p_line vb2 mid_g2p mid_g2p mid_g2p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g2n_gate g2n mid_g2n mid_g2n mid_g2n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g2n_line vb2 mid_g2n mid_g2n mid_g2n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g3p_gate g3p mid_g3p mid_g3p mid_g3p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g3p_line vb3 mid_g3p mid_g3p mid_g3p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g3n_gate g3n mid_g3n mid_g3n mid_g3n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g3n_line vb3 mid_g3n mid_g3n mid_g3n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g4p_gate g4p mid_g4p mid_g4p mid_g4p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g4p_line vb4 mid_g4p mid_g4p mid_g4p sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g4n_gate g4n mid_g4n mid_g4n mid_g4n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_g4n_line vb4 mid_g4n mid_g4n mid_g4n sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Load the outputs
* C_hi (5.55 pF) sets the high-range edge near 14 kHz and C_lo (8.8 pF) joins it in
* the low range for about 520 Hz. Both centre the edges between the crossings
* that lie nearest the limits over 100 seeds (ss_70C_1v62 and ff_0C_1v98).
* C_lo has its bottom plate on the switch node, so the plate's substrate
* parasitic is grounded in the low range.
xchi_p outp vss sky130_fd_pr__cap_mim_m3_1 w=52.68 l=52.68
xclo_p outp low_p sky130_fd_pr__cap_mim_m3_1 w=66.34 l=66.34
xchi_n outn vss sky130_fd_pr__cap_mim_m3_1 w=52.68 l=52.68
xclo_n outn low_n sky130_fd_pr__cap_mim_m3_1 w=66.34 l=66.34

* Ground C_lo in the low range
* A minimum nfet is enough. Its few kOhm put the C_lo pole above 5 MHz.
xswitch_p low_p range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_n low_n range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Short C_lo in the high range
* A floating bottom plate follows the output down from its power-down level, goes
* below vss and drags the output through the forward-biased switch junction for
* milliseconds after a wake-up, so the plate is tied to its own output instead.
xshort_p low_p range outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshort_n low_n range outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Invert range
* Long channels keep the leakage to a few pA at ff and 70 C.
xrange_p range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_n range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gaivo_capnet
