* Sequencer d_cosim timing

.include rtl/gaivo_seq.spice

* supplies
vddl vddl 0 {vdd}
vss vss 0 0

* clock, rising edges at 5 us plus whole periods
vclk clk_src 0 pulse(0 {vdd} 5u 50n 50n 4.95u 10u)
rclk clk_src clk 10k

* ready, low between segments
vready ready_src 0 pwl(0 0 20u 0 20.05u {vdd} 150u {vdd} 150.05u 0 180u 0 180.05u {vdd}
+ 250u {vdd} 250.05u 0 280u 0 280.05u {vdd} 1100u {vdd} 1100.05u 0 1130u 0 1130.05u {vdd})
rready ready_src ready 10k

* range, high to low at 350 us and back at 1850 us
vrange range_src 0 pwl(0 {vdd} 350u {vdd} 350.05u 0 1850u 0 1850.05u {vdd})
rrange range_src range 10k

* count, changed only while ready is low: 6, 0, 1, then 2
vcount0 count0_src 0 pwl(0 0 260u 0 260.05u {vdd} 1110u {vdd} 1110.05u 0)
vcount1 count1_src 0 pwl(0 {vdd} 160u {vdd} 160.05u 0 1110u 0 1110.05u {vdd})
vcount2 count2_src 0 pwl(0 {vdd} 160u {vdd} 160.05u 0)
vcount3 count3_src 0 0
rcount0 count0_src count0 10k
rcount1 count1_src count1 10k
rcount2 count2_src count2 10k
rcount3 count3_src count3 10k

xseq vddl vss clk range count0 count1 count2 count3 ready settle boost gaivo_seq_io

* threshold for the measures
.csparam half={vdd/2}

* load of the settle and boost drivers
csettle settle 0 20f
cboost boost 0 20f

.control
set num_threads=1
save v(settle) v(boost)
tran 20n 1950u

* report falls
meas tran settle_fall_1 when v(settle)=$&half fall=1
meas tran settle_fall_2 when v(settle)=$&half fall=2
meas tran settle_fall_3 when v(settle)=$&half fall=3
meas tran settle_fall_4 when v(settle)=$&half fall=4
meas tran settle_fall_5 when v(settle)=$&half fall=5
meas tran settle_fall_6 when v(settle)=$&half fall=6
meas tran boost_fall_1 when v(boost)=$&half fall=1
meas tran boost_fall_2 when v(boost)=$&half fall=2
meas tran boost_fall_3 when v(boost)=$&half fall=3
meas tran boost_fall_4 when v(boost)=$&half fall=4
meas tran boost_fall_5 when v(boost)=$&half fall=5
meas tran boost_fall_6 when v(boost)=$&half fall=6

* report rises, the first from reset at time zero
meas tran settle_rise_1 when v(settle)=$&half rise=1
meas tran settle_rise_2 when v(settle)=$&half rise=2
meas tran settle_rise_3 when v(settle)=$&half rise=3
meas tran settle_rise_4 when v(settle)=$&half rise=4
meas tran settle_rise_5 when v(settle)=$&half rise=5
meas tran settle_rise_6 when v(settle)=$&half rise=6
.endc

.end
