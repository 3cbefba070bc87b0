* Sequencer cell timing, count 6, high range
* The test places this after the kit models and benches/sequencer_cells.spice.
vddl vddl 0 {vdd}
vready ready_src 0 pwl(0 0 20u 0 20.05u {vdd} 120u {vdd} 120.05u 0)
rready ready_src ready 10k
vrange range_src 0 {vdd}
rrange range_src range 10k
csettle sequencer_settle 0 20f
cboost sequencer_boost 0 20f
.csparam half={vdd/2}
.control
set num_threads=1
save v(sequencer_settle) v(sequencer_boost)
tran 250n 130u
meas tran settle_rise when v(sequencer_settle)=$&half rise=1
meas tran settle_fall when v(sequencer_settle)=$&half fall=1
meas tran settle_again when v(sequencer_settle)=$&half rise=2
meas tran boost_fall when v(sequencer_boost)=$&half fall=1
.endc
