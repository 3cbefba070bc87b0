* GAIVO front end

* Loop break pairs are pins so that a testbench can open each loop between
* blocks: otap/otan against outp/outn (signal loop), vcmt against vcmc
* (common-mode loop) and vb2 against vrep (replica loop, broken between the 5T
* OTA output and the vb2 line). An instance ties each pair to one net.
.subckt gaivo_top vdd vss inp inn outp outn ibias en range settle boost ready vddl
+ otap otan vcmc vcmt vrep vb2

Xota vdd vss g1p g1n g2p g2n g3p g3n g4p g4n otap otan vcmt vbn vbc5 vbc6 gaivo_ota
Xcmfb vdd vss outp outn vref vcmc vbn gaivo_cmfb
Xbias vdd vss ibias en range boost vref vbn vb2 vb3 vb4 vbc5 vbc6 ready_bias vrep gaivo_bias
Xcapnet vdd vss inp inn outp outn g1p g1n g2p g2n g3p g3n g4p g4n vb2 vb3 vb4 range gaivo_capnet
Xsettle vdd vss en settle vddl g1p g1n g2p g2n g3p g3n g4p g4n outp outn vb2 vb3 vb4
+ vbn ready_bias ready gaivo_settle

.ends gaivo_top
