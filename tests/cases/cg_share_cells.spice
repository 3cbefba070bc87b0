* The cells of bench cg_share
* gaivo_bias, extracted by Magic
.subckt gaivo_bias vdd vss nbp g1p tail
X1 nbp g1p tail vss sky130_fd_pr__nfet_01v8 w=2 l=8
.ends

* gaivo_ota, extracted by Magic
.subckt gaivo_ota vdd vss g1p g1n g2p g2n g3p g3n g4p g4n outp outn vcmc vbtn vbc5 vbc6
X1 nbp g1p tail vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.79 as=0.36 ps=2.79 w=2.5 l=8
X2 tail g1p nbp vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.79 as=0.36 ps=2.79 w=2.5 l=8
X3 nbp g2p vmid vmid sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X4 outp vbc5 nbp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5
X5 nbp nbp nbp vss sky130_fd_pr__nfet_01v8 w=2.5 l=8
X6 nbn g1n tail vss sky130_fd_pr__nfet_01v8 w=10 l=8
X7 vmid g2n nbn vmid sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X8 nbn vbc5 outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5
X9 ntp g4p top top sky130_fd_pr__pfet_01v8_lvt w=40 l=2
X10 ntp g3p vmid vmid sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X11 outp vbc6 ntp ntp sky130_fd_pr__pfet_01v8_lvt w=16 l=1
X12 top g4n ntn top sky130_fd_pr__pfet_01v8_lvt
+ w=40 l=2
X13 vmid g3n ntn vmid sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X14 ntn vbc6 outn ntn sky130_fd_pr__pfet_01v8_lvt w=16 l=1
X15 top vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
.ends gaivo_ota
