* GAIVO testbench clock, count strap and sequencer, count set by count_value

* 100 kHz clock with 50 ns edges through 10 kOhm, for clock_pulses cycles from
* clock_delay
* Every clock edge costs ngspice about fifteen time steps. Once settle has
* fallen the RTL holds its outputs and its d_cosim instance draws no current, so
* a deck that only judges the settled front end stops the clock some hundred
* microseconds after the release. A restart after that would leave settle high
* for good and fail the deck's row.
vclock clock_src 0 pulse(0 {vdd} {clock_delay + 2.5u} 50n 50n 4.95u 10u {clock_pulses})
Rclock clock_src clk 10k

* count strap through 10 kOhm
vcount0 count0_src 0 {vdd * (count_value % 2)}
vcount1 count1_src 0 {vdd * (floor(count_value / 2) % 2)}
vcount2 count2_src 0 {vdd * (floor(count_value / 4) % 2)}
vcount3 count3_src 0 {vdd * (floor(count_value / 8) % 2)}
Rcount0 count0_src count0 10k
Rcount1 count1_src count1 10k
Rcount2 count2_src count2 10k
Rcount3 count3_src count3 10k

Xsequencer vddl 0 clk range count0 count1 count2 count3 ready settle boost gaivo_seq_io
