* GAIVO settled copy: the same circuit with settle released, for final values

vddsettled vdd_settled 0 {vdd}
Xreference_settled vdd_settled vbench ibias_settled bench_reference
vdiff_settled d_settled 0 dc 0 ac 1
Xelectrodes_settled d_settled c inp_settled inn_settled bench_electrodes
Xsettled vdd_settled 0 inp_settled inn_settled outp_settled outn_settled ibias_settled en_settled range
+ settle_settled 0 ready_settled vddl_settled outp_settled outn_settled vcmc_settled vcmc_settled vrep_settled vrep_settled gaivo_top
Xload_settled outp_settled outn_settled bench_load
ven_settled en_settled 0 {vdd}
vsettle_settled settle_settled 0 0
* the sequencer's output cells on the settled copy's vddl, settle and boost
* low, so that its supply current holds their leakage as the running circuit's does
Xseq_out_settled vddl_settled 0 0 0 settle_cells_settled boost_cells_settled gaivo_seq_out
