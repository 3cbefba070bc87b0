* GAIVO testbench clock, count strap and sequencer cells, count set by count_value

* 100 kHz clock with 50 ns edges through 10 kOhm, as benches/sequencer.spice
* The collinear corners every 1 ns through the middle of each edge are there
* only as time-step breakpoints. Without them ngspice crosses the clock edge in
* one 10 ns step, which its charge tolerance allows for cells this small, and
* the flip-flops then take wrong states.
vclock clock_src 0 pwl(
+ 0n 0 2500n 0 2515n {vdd*0.3} 2516n {vdd*0.32} 2517n {vdd*0.34} 2518n {vdd*0.36}
+ 2519n {vdd*0.38} 2520n {vdd*0.4} 2521n {vdd*0.42} 2522n {vdd*0.44} 2523n {vdd*0.46} 2524n {vdd*0.48}
+ 2525n {vdd*0.5} 2526n {vdd*0.52} 2527n {vdd*0.54} 2528n {vdd*0.56} 2529n {vdd*0.58} 2530n {vdd*0.6}
+ 2531n {vdd*0.62} 2532n {vdd*0.64} 2533n {vdd*0.66} 2534n {vdd*0.68} 2535n {vdd*0.7} 2536n {vdd*0.72}
+ 2537n {vdd*0.74} 2538n {vdd*0.76} 2539n {vdd*0.78} 2540n {vdd*0.8} 2550n {vdd} 7500n {vdd}
+ 7515n {vdd*0.7} 7516n {vdd*0.68} 7517n {vdd*0.66} 7518n {vdd*0.64} 7519n {vdd*0.62} 7520n {vdd*0.6}
+ 7521n {vdd*0.58} 7522n {vdd*0.56} 7523n {vdd*0.54} 7524n {vdd*0.52} 7525n {vdd*0.5} 7526n {vdd*0.48}
+ 7527n {vdd*0.46} 7528n {vdd*0.44} 7529n {vdd*0.42} 7530n {vdd*0.4} 7531n {vdd*0.38} 7532n {vdd*0.36}
+ 7533n {vdd*0.34} 7534n {vdd*0.32} 7535n {vdd*0.3} 7536n {vdd*0.28} 7537n {vdd*0.26} 7538n {vdd*0.24}
+ 7539n {vdd*0.22} 7540n {vdd*0.2} 7550n 0 12500n 0
+ r=2500n)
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

* sequencer cells on vddl, their own current through vsequencer
* The zero-volt source only reads the current of the cells' rail pin.
.include rtl/gaivo_seq_cells.spice
vsequencer vddl sequencer_vddl 0
Xsequencer sequencer_vddl 0 clk range count0 count1 count2 count3 ready sequencer_settle sequencer_boost gaivo_seq_cells
