ota_tail: tail mirror ratios against their reference units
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

* Copy both tails beside the cell, with the diffusion geometry that the layout
* scripts draw, because the extracted netlists carry no sa, sb or sd. Every
* unit is the kit generator's nf 1 cell, a 4 um gate between two 0.29 um
* contact strips in its own diffusion, placed 0.6 um from the next one in
* layout/gaivo_ota.tcl, layout/gaivo_cmfb.tcl and layout/gaivo_bias.tcl. A
* redrawn unit needs its sa and sb here.
.param unit_sa=0.29 unit_sb=0.29

* drawn bottom tail on the cell's tail level, against XMref at 50 nA
idrawn_ref vdd vbtn_drawn 50n
XMref_drawn vbtn_drawn vbtn_drawn drawn_ref_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdrawn_ref_sense drawn_ref_source 0 0
etail_level drawn_tail 0 xdut.tail 0 1
XMtb1_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb2_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb3_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb4_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb5_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb6_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb7_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb8_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb9_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb10_drawn drawn_tail vbtn_drawn drawn_tail_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdrawn_tail_sense drawn_tail_source 0 0

* drawn top tail on the cell's top level, against the CMFB load XMd at its
* 25 nA share of the CMFB tails
idrawn_load vcmc_drawn 0 25n
vdrawn_load_sense vdd drawn_load_source 0
XMd_drawn vcmc_drawn vcmc_drawn drawn_load_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
etop_level drawn_top 0 xdut.top 0 1
vdrawn_top_sense vdd drawn_top_source 0
XMtt0_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt1_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt2_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt3_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt4_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt5_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt6_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt7_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt8_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt9_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt10_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt11_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt12_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt13_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt14_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt15_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt16_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt17_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt18_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt19_drawn drawn_top vcmc_drawn drawn_top_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ sa={unit_sa} sb={unit_sb} sd=0 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* Stop on a failed operating point instead of falling back to a transient one.
optran 1 1 1 0 0 0
echo "ota_tail: operating point"
op
let ratio = i(vsense)/i(vref_sense)
let drawn_ratio = i(vdrawn_tail_sense)/i(vdrawn_ref_sense)
let top_drawn_ratio = i(vdrawn_top_sense)/i(vdrawn_load_sense)
print ratio drawn_ratio top_drawn_ratio
echo "tail_level = $&v(xdut.tail)"
echo "top_level = $&v(xdut.top)"
.endc
.end
