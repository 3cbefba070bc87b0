* GAIVO sequencer with output cells

.subckt gaivo_seq_io vddl vss clk range count0 count1 count2 count3 ready settle boost

* input bridges
ain [%vd(count3 vss) %vd(count2 vss) %vd(count1 vss) %vd(count0 vss) %vd(range vss) %vd(ready vss) %vd(clk vss)]
+ [dcount3 dcount2 dcount1 dcount0 drange dready dclk] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer RTL
* The model card comes from make seq-cosim, which writes the library's
* absolute path. Place one instance per circuit, because a second instance
* of the same library crashes ngspice.
.include ../build/rtl/gaivo_seq_cosim.spice
acore [dcount3 dcount2 dcount1 dcount0 drange dready dclk] [dboost dsettle] gaivo_seq_rtl

* output bridges
* The bridge edges are set to 50 ns because the XSPICE default is 1 ns.
aout [dsettle dboost] [settle_a boost_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50n t_fall=50n

* output cells on vddl
xout vddl vss settle_a boost_a settle boost gaivo_seq_out

.ends gaivo_seq_io

* Output cells of the sequencer, two inverters per line on vddl. A subcircuit
* of its own, so that a settled copy of the front end carries the same cells
* and their leakage (about 42 nA at ff, 70 C) in its supply current.
.subckt gaivo_seq_out vddl vss settle_a boost_a settle boost
xsn1 settle_b settle_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 settle_b settle_a vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 settle settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 settle settle_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 boost_b boost_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 boost_b boost_a vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 boost boost_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gaivo_seq_out
