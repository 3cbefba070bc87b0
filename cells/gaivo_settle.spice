* GAIVO fast-settle switches

.subckt gaivo_settle vdd vss en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3 vb4
+ vbn ready_bias ready

* Invert en
* Long channels here and in the drivers keep the leakage to a few pA at ff and 70 C.
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power the sequencer rail
* The high-Vt header is 6 um wide for under 10 mV of drop at 10 uA, and leaks
* about 15 pA at ff and 70 C.
xheader vddl en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Decouple the sequencer rail
* The cells draw their clock-edge charge faster than the header can deliver it,
* and without a store the rail fell 180 to 270 mV at each edge and restarted the
* sequence. Five 20 um by 20 um nfet gates hold about 17 pF, about 30 mV per edge.
xdecap_1 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_2 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_3 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_4 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_5 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Drive the M1 switches
* close_b is NOR(settle, en_b). Its pull-up stack is cut by en_b, so settle can
* float at any level in power-down without drawing current.
xnor_m1_en_p stack_m1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m1_settle_p close_b_m1 settle stack_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m1_settle_n close_b_m1 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m1_en_n close_b_m1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m1_p close_m1 close_b_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m1_n close_m1 close_b_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Close the M1 gates onto the outputs
* Minimum transmission gates keep the charge injection small. Every switch has
* its bodies on the line side (the nfet in an isolated p-well in deep n-well), so
* the junctions on the gate node sit at zero bias and put no leakage on it.
* The pfets are high-Vt because at 1.62 V the open M3 switch has only 0.3 V of
* off bias, where a standard pfet leaks like 1e11 Ohm at ff and 70 C.
xswitch_g1p_n g1p close_m1 outp outp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g1p_p g1p close_b_m1 outp outp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g1n_n g1n close_m1 outn outn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g1n_p g1n close_b_m1 outn outn sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the M2 switches
xnor_m2_en_p stack_m2 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m2_settle_p close_b_m2 settle stack_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m2_settle_n close_b_m2 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m2_en_n close_b_m2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m2_p close_m2 close_b_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m2_n close_m2 close_b_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Close the M2 gates onto vb2
xswitch_g2p_n g2p close_m2 vb2 vb2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g2p_p g2p close_b_m2 vb2 vb2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g2n_n g2n close_m2 vb2 vb2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g2n_p g2n close_b_m2 vb2 vb2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the M3 switches
xnor_m3_en_p stack_m3 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m3_settle_p close_b_m3 settle stack_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m3_settle_n close_b_m3 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m3_en_n close_b_m3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m3_p close_m3 close_b_m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m3_n close_m3 close_b_m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Close the M3 gates onto vb3
xswitch_g3p_n g3p close_m3 vb3 vb3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g3p_p g3p close_b_m3 vb3 vb3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g3n_n g3n close_m3 vb3 vb3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g3n_p g3n close_b_m3 vb3 vb3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the M4 switches
xnor_m4_en_p stack_m4 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m4_settle_p close_b_m4 settle stack_m4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m4_settle_n close_b_m4 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_m4_en_n close_b_m4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m4_p close_m4 close_b_m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_m4_n close_m4 close_b_m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Close the M4 gates onto vb4
xswitch_g4p_n g4p close_m4 vb4 vb4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g4p_p g4p close_b_m4 vb4 vb4 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g4n_n g4n close_m4 vb4 vb4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_g4n_p g4n close_b_m4 vb4 vb4 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Watch the gate bias
* The M3 and M4 gates keep the line levels of the last release on their
* capacitors, so a supply or reference change that moves vb3 or vb4 leaves the
* stack off its bias until the pseudo-resistors catch up, seconds later. A dummy
* gate for each of these lines, with the gates' own switch and pseudo-resistor
* but no signal coupling, holds the same level. When a line leaves its dummy by
* about n UT ln 3 (40 mV at 27 C) either way, ready falls, the sequencer restarts
* and fast-settle brings the gates to the new levels. The input common mode
* moves the gates but not the lines or the dummies, so it cannot trip the watch.
* vb3 follows vref and the reference current, vb4 follows vdd, and vb2 moves with
* vb3, so two lines are enough.

* Drive the dummy switches
xnor_w_en_p stack_w en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_w_settle_p close_b_w settle stack_w vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_w_settle_n close_b_w settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_w_en_n close_b_w en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_w_p close_w close_b_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_w_n close_w close_b_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cut the comparators' supply in power-down
* The lines go to their rails in power-down and turn the input pairs on, so the
* mirrors would otherwise feed the output pull-downs through them.
xwatch_header watch_supply en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold a dummy M3 gate
* 2.1 pF like a real gate, so that it follows the line through the pseudo-resistor
* as slowly as the gates do.
xcap_dummy3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xpr_dummy3_gate dummy3 mid_dummy3 mid_dummy3 mid_dummy3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_dummy3_line vb3 mid_dummy3 mid_dummy3 mid_dummy3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_dummy3_n dummy3 close_w vb3 vb3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_dummy3_p dummy3 close_b_w vb3 vb3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Compare vb3 with its dummy
* An eighth of a reference unit (6.25 nA) splits over two half pairs. Each half
* drives a 1:3 mirror against the other input, so up3 falls when vb3 carries
* three times its dummy's current and down3 when the dummy carries three times
* vb3's. The lines are still settling by up to 15 mV when the gates are
* released at ss, and 1:2 left that seed 9 mV inside the window.
xtail3_1 tail3 vbn tail3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_2 tail3_1 vbn tail3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_3 tail3_2 vbn tail3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_4 tail3_3 vbn tail3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_5 tail3_4 vbn tail3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_6 tail3_5 vbn tail3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_7 tail3_6 vbn tail3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3_8 tail3_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline3_up up3 vb3 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy3_up mirror3_up dummy3 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xline3_down mirror3_down vb3 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy3_down down3 dummy3 tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3_up mirror3_up mirror3_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_up_1 up3 mirror3_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_up_2 up3 mirror3_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_up_3 up3 mirror3_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3_down mirror3_down mirror3_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_down_1 down3 mirror3_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_down_2 down3 mirror3_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3_down_3 down3 mirror3_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the comparator outputs low in power-down
xoff3_up up3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_down down3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold a dummy M4 gate
* 2.1 pF like a real gate, so that it follows the line through the pseudo-resistor
* as slowly as the gates do.
xcap_dummy4 dummy4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xpr_dummy4_gate dummy4 mid_dummy4 mid_dummy4 mid_dummy4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr_dummy4_line vb4 mid_dummy4 mid_dummy4 mid_dummy4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_dummy4_n dummy4 close_w vb4 vb4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_dummy4_p dummy4 close_b_w vb4 vb4 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Compare vb4 with its dummy
* An eighth of a reference unit (6.25 nA) splits over two half pairs. Each half
* drives a 1:3 mirror against the other input, so up4 falls when vb4 carries
* three times its dummy's current and down4 when the dummy carries three times
* vb4's. The lines are still settling by up to 15 mV when the gates are
* released at ss, and 1:2 left that seed 9 mV inside the window.
xtail4_1 tail4 vbn tail4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_2 tail4_1 vbn tail4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_3 tail4_2 vbn tail4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_4 tail4_3 vbn tail4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_5 tail4_4 vbn tail4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_6 tail4_5 vbn tail4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_7 tail4_6 vbn tail4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4_8 tail4_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline4_up up4 vb4 tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy4_up mirror4_up dummy4 tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xline4_down mirror4_down vb4 tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy4_down down4 dummy4 tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4_up mirror4_up mirror4_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_up_1 up4 mirror4_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_up_2 up4 mirror4_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_up_3 up4 mirror4_up watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4_down mirror4_down mirror4_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_down_1 down4 mirror4_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_down_2 down4 mirror4_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4_down_3 down4 mirror4_down watch_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the comparator outputs low in power-down
xoff4_up up4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4_down down4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Turn a trip into a rail-to-rail level
* A tripped comparator output only falls to its tail, about vb4 - Vgs, which at
* ff lies above half the supply. Each output therefore drives a pfet onto one
* trip node, pulled down by a reference unit, so any trip pulls it up.
xtrip_up3 trip up3 watch_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_down3 trip down3 watch_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_up4 trip up4 watch_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_down4 trip down4 watch_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_sink trip vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_off trip en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_inv_n trip_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_inv_p trip_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate ready with the watch
xready_nand_bias_n ready_b ready_bias nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_nand_trip_n nand_mid trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_nand_bias_p ready_b ready_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_nand_trip_p ready_b trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Model the well junctions
* Areas are estimates until the block is drawn. The p-well to deep n-well diode is
* left out because the kit model's 0.9 nOhm series resistance leaves its anode
* current unresolved in ngspice (up to 0.2 uA of error on a line), while its real
* leakage onto the line is tens of fA.
xdeep_well vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=240 perim=76
xnwell_outp vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8
xnwell_outn vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8
xnwell_vb2 vss vb2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8
xnwell_vb3 vss vb3 sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8
xnwell_vb4 vss vb4 sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8

.ends gaivo_settle
