# GAIVO

GAIVO is a capacitively coupled, fully differential biopotential front end in SKY130 for implantable and wearable recorders. A stack-2 inverter-stacking OTA sits in a split-capacitor feedback network with a gain of 20 (26 dB). Four input pairs per side share one bias current, because the tail sources between the two stacked inverters are removed and common-gate branches sum the pairs' signal currents into the outputs. A range pin divides the core current by 16 and adds a load capacitor, so the same core serves a 10 kHz spike band and a 500 Hz ECG and field-potential band. An enable pin powers the front end down between recording bursts, and a small sequencer holds fast-settle switches across the pseudo-resistors for a pin-set number of clock cycles after the bias is ready.

The circuit follows "A 1-V 0.25-µW Inverter Stacking Amplifier With 1.07 Noise Efficiency Factor" (Shen, Lu, Sun), Sections III and V, with its bias, common-mode feedback and supply changed to fit SKY130 at 1.62 to 1.98 V.

```
 inp/inn ─ 10 kΩ electrode ─┬─ Cs/4 ×4 ─┐                        ┌── outp/outn (2 pF ADC each)
                            │  gaivo_capnet (Cs, Cf, pseudo-R, CL) │
                            └─ g1..g4 p/n ─► gaivo_ota ────────────┤
        gaivo_bias ── vbn vb2 vb3 vb4 vbc5 vbc6 ─►    ▲ vcmc       │
        (reference ÷16, replica, 5T OTA,              │            │
         VDD/2, ready, power-down, boost)    gaivo_cmfb ◄──────────┘ (gates only)
        gaivo_settle ── shorts each pseudo-resistor while settle is high or en is low,
                        watches vb3 and vb4 against dummy gates and gates ready
        gaivo_seq (SystemVerilog) ── settle, boost; on rail vddl, switched off in power-down
```

## Results

The figures below come from the whole `signoff run signoff/gaivo.toml` that `.ci/run` made on a clean clone of commit b0db8b4 at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98, with the drawn core (OTA, bias, CMFB) extracted and the capacitor network, settle switches and gate-bias watch on the schematic. The worst corner is given. The datasheet (`doc/datasheet.rst`) gives minimum, typical and maximum. All 56 rows of that configuration passed. `signoff/pending` lists only the four-channel array and the stack-3 version, which are not built yet.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| peak gain, high range | 25 to 27 dB | 25.93 dB | ss_0C_1v62 | extracted core |
| peak gain, low range | 25 to 27 dB | 25.93 dB | ff_70C_1v98 | extracted core |
| input noise, 250 Hz to 10 kHz, high range | ≤ 8 µVrms | 7.00 µVrms | ff_70C_1v98 | extracted core, .noise |
| upper −3 dB edge, high range | 10 to 20 kHz | 13.84 kHz (12.35 over 20 seeds) | ss_0C_1v62 | extracted core |
| upper −3 dB edge, low range | 350 to 750 Hz | 501 Hz (467 to 571 over 20 seeds at ff) | ss_0C_1v62 | extracted core |
| supply power, high range | ≤ 4.7 µW at tt | 1.73 µW (sequencer cells 95 nW of it, no restart) | tt_27C_1v80 | extracted core, sequencer as hd cells |
| wake-up, high range, tone at its worst phase | ≤ 300 µs | 240.7 µs (settle falls at 112.5 µs) | ff_70C_1v98 | extracted core, RTL sequencer |
| wake-up with a 100 mV common-mode step | ≤ 300 µs | 240.7 µs | ff_70C_1v98 | extracted core, RTL sequencer |
| wake-up with count 0 | ≤ 300 µs | 220.7 µs | ff_70C_1v98 | extracted core, RTL sequencer |
| power-down current | ≤ 20 nA at ff, 70 C | 1.22 nA | ff_70C_1v98 | extracted core, sequencer as hd cells |
| gain after wake-up, whole circuit | 25 to 27 dB | 25.91 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| gain at the common-mode peak after a release at its trough | 25 to 27 dB | 25.77 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| gain at the common-mode trough after a release at its peak | 25 to 27 dB | 25.78 dB | tt_27C_1v80 | extracted core, RTL sequencer |
| gain 1 to 2 ms after a 50 mV supply step down | 25 to 27 dB | 25.91 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| gain 1 to 2 ms after a 50 mV supply step up | 25 to 27 dB | 25.91 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| gain 1 to 2 ms after a 1 ms reference cut | 25 to 27 dB | 25.91 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| gain 1 ms after a 10 ms ramp from 1.98 to 1.62 V | 25 to 27 dB | 25.90 dB | tt_27C_1v80 | extracted core, RTL sequencer |
| PSRR at 1 kHz, high range, 20 seeds | ≥ 60 dB | 70.3 dB | tt_27C_1v80 | extracted core, mismatch |
| gate-bias watch, nearer trip level, 20 seeds | ≥ 10 mV | 22.7 mV (high range), 32.9 mV (low range, nominal) | ss_0C_1v62 | schematic watch, extracted bias |
| phase margin, signal loop | ≥ 60° | 89.8° | ff_70C_1v98, low range | extracted core |
| phase margin, common-mode loop | ≥ 45° | 58.4° | ff_70C_1v98, high range | extracted core |
| phase margin, replica loop, settled and during fast-settle | ≥ 45° | 75.5° | ff_70C_1v98, high range | extracted core |
| ready window margin, 20 seeds | ≥ 10 mV | 23.9 mV | ss_0C_1v62 | extracted bias |
| start-up after a supply ramp | ≤ 300 µs | 137.5 µs | ss_0C_1v62 | extracted core, RTL sequencer |
| start-up after the release, low range | ≤ 300 µs | 5.01 µs | tt_27C_1v80 | extracted core, RTL sequencer |
| NEF, stretch | ≤ 2.5 at tt | 2.35 | tt_27C_1v80 | extracted core |
| CMRR at 1 kHz, 20 seeds, stretch | ≥ 70 dB | 71.1 dB | tt_27C_1v80 | extracted core, mismatch |
| model wake-up against the transistors, count 6 and count 0 | ≤ 20 % | 2.91 % and 2.41 % | ff_70C_1v98, ss_0C_1v62 | model and extracted core |
| model gain against the transistors, both ranges | ±0.2 dB | −0.018 dB | ss_0C_1v62, low range | model and extracted core |
| model upper edges against the transistors | ±5 % | 1.07 % (high), −1.09 % (low) | ss_0C_1v62, ff_70C_1v98 | model and extracted core |
| sequencer bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | no analog corner | RTL |
| sequencer flow, routing violations, setup and hold slack, 5 % derate | 0, ≥ 0 ns | 0, hold 0.159 ns (fast), setup 7996.5 ns (slow) | ss_100C_1v60, ff_n40C_1v95 Liberty | routed sequencer |

The drawn blocks pass DRC and LVS in their own configurations (`signoff/gaivo_ota.toml`, `gaivo_bias.toml`, `gaivo_cmfb.toml`), each with its own rows on the block alone. The areas are the `area_um2` figures of those block runs.

| block | area | own row |
|---|---|---|
| gaivo_ota | 54.4 µm × 109.9 µm (5981 µm²) | bottom-tail mirror ratio, 9.5 to 10.5, on the extracted cell and with the drawn diffusion geometry; top-tail ratio against the CMFB load with the drawn geometry, 19 to 21 |
| gaivo_bias | 166.2 µm × 120.7 µm (20064 µm²) | replica mid node against vref, ±10 mV; boosted bias lines against their settled values, ≤ 20 mV |
| gaivo_cmfb | 35.7 µm × 22.2 µm (792 µm²) | common-mode detector offset at full swing, ±5 mV |

![OTA layout](doc/gaivo_ota_layout.png)

![Gain in both ranges](doc/gain.png)

![Wake-up from power-down](doc/wake.png)

The plots are drawn by `make plots` from that run (extracted core). The differential output settles with an offset of a few millivolts because fast-settle samples the input tone at the moment it releases the gates. The offset decays through the pseudo-resistors.

`make crossings` ran the short benches once at ten crossing corners (`runs/crossings.txt`, extracted core) on the circuit before the gate-bias watch and the four-step floor of `count`, and has not been run again since. On that circuit every row held at every crossing. The nominal edges ranged from 12.16 to 16.21 kHz and from 442 to 633 Hz, so each keeps at least 10 % from its limits, and the 20-seed rows that signoff runs beside them stayed within 10.41 to 19.29 kHz and 382 to 703 Hz (the worst seed, sample 18 at ss_70C_1v62, keeps 4 % from the 10 kHz limit). The NEF, a stretch row stated at tt, reads up to 2.66 at ff_0C_1v98.

`make edge-yield` runs both upper edges over 100 mismatch seeds at ss_70C_1v62 and ff_0C_1v98, the crossings whose nominal edges lie the fewest 20-seed sigmas from the lower and the upper limits in `runs/crossings.txt`, and prints each margin in sigma (`runs/edge_yield.txt`, extracted core). The high-range edge reads 12.23 kHz with a sigma of 0.70 kHz at ss_70C_1v62 (3.19 sigma above 10 kHz) and 16.35 kHz with 1.12 kHz at ff_0C_1v98 (3.25 sigma below 20 kHz). The low-range edge reads 426.1 Hz with 21.5 Hz at ss_70C_1v62 (3.53 sigma) and 610.7 Hz with 38.8 Hz at ff_0C_1v98 (3.59 sigma). No seed of the 400 is outside its limits. The load capacitors were set for these margins (design notes, "Band-edge yield at the worst crossings"). `runs/edge_yield_schematic.txt` was recorded on the schematic before that change and is superseded.

`make cg-share` (`runs/cg_share.txt`) reads the operating point of the whole circuit in the high range. The common-gate branches carry 27.0 to 27.7 % of the side current on the schematic and 27.1 to 27.7 % with the extracted core at the three corners (M5 carries 67.0 nA of M1's 244.4 nA at tt_27C_1v80, extracted). The record was made before the bias's input units and the load capacitors were last changed, which move no current in the operating point.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the machine's SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the sign-off command `signoff`. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, run the typical corner in both ranges (gain, band edges, noise and power) with

```
make typ
```

and pass the measurement and sequencer tests with

```
make test
```

Each target installs the Python packages it uses and builds the sequencer library from source first.

| target | what it runs |
|---|---|
| `make build` | the d_cosim library of the sequencer, with Verilator through `ngspice vlnggen` |
| `make typ` | ac_hi, ac_lo, noise_hi and power_hi at tt_27C_1v80 |
| `make wake` | power-down, then enable in the high range, with the sequencer RTL; prints a progress line every 30 s while it simulates |
| `make corners` | every testbench at every corner, then the 20-seed CMRR run |
| `make runs` | records the gain 300 µs after a range change, the supply rejection, a supply step with the reference's gate supply held, the distortion in both ranges and the sequencer cells' output ripple to `runs/` |
| `make tools` | checks that `$PDK_ROOT` holds sky130A and that ngspice, Magic and `signoff` are on the path, and names what is missing; every build target runs it first |
| `make layout` | builds the GDS of the drawn blocks from their Magic scripts in `layout/`, with Magic's output in `build/gds/CELL.log` |
| `make lvs` | LVS of each drawn block against its schematic (`signoff run signoff/CELL.toml --only lvs`); every target that simulates the extracted core runs it first and stops on a mismatch |
| `make extract` | extracts the drawn blocks, then runs ac_hi, noise_hi and wake at typical with the extracted core |
| `make layout-plots` | redraws the layout plots in `doc/` from the GDS |
| `make crossings` | runs the short benches at ten crossing corners and writes `runs/crossings.txt` |
| `make edge-yield` | runs ac_hi and ac_lo over 100 mismatch seeds at the two crossings of `runs/crossings.txt` that come nearest each edge's limits, and writes `runs/edge_yield.txt` |
| `make cg-share` | prints the common-gate branches' share of the side current at the three corners, schematic and extracted core, and writes `runs/cg_share.txt` |
| `make wake-phases` | runs the wake bench at tt_27C_1v80 with the tone at 36 phases 10° apart and at the phase that the bench places, and writes `runs/wake_phase.txt` |
| `make model` | runs the model bench at typical and prints the model's and the transistors' wake-up times; prints a progress line every 30 s while it simulates |
| `make records` | records the model's frequency response in both ranges and its wake-up against count 0 to 15 to `runs/` |
| `make seq` | the sequencer's self-checking bench around the model and its Icarus reset test |
| `make flow` | runs the sequencer through the stock OpenROAD flow on sky130hd and times it at the slow and fast Liberty corners |
| `make seq-cells` | regenerates `rtl/gaivo_seq_cells.spice`, the sequencer as sky130_fd_sc_hd cells, from the routed netlist that `make flow` leaves in `build/flow` |
| `make plots` | redraws the datasheet plots in `doc/` from the whole sign-off run |
| `make datasheet` | the plots, and the datasheet's table of characteristics from the whole sign-off run |
| `make signoff` | the whole `signoff run signoff/gaivo.toml` |

## Pins

The product's pins are those of the front end with its sequencer.

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | hold `en` low until vdd is in range |
| inp, inn | input | AC coupled, DC level within the supply rails | electrode inputs |
| outp, outn | output | common mode VDD/2, for a 2 pF load each | differential output, inverted: outp − outn = −20 (inp − inn) in the passband |
| ibias | input | 50 nA into the pin, which sits one diode voltage above vss | reference current; tied to vdd inside the IP in power-down |
| en | input | CMOS, vss or vdd | 1 runs, 0 powers down |
| range | input | CMOS, vss or vdd | 1 selects the 10 kHz band, 0 the 500 Hz band |
| clk | input | CMOS, vss or vdd | 100 kHz sequencer clock |
| count[3:0] | input | CMOS, vss or vdd | fast-settle length in clock steps after `ready`, at least 4; in the low range a step is 16 cycles; the wake-up limit is met at counts 0 and 6 (220.7 and 240.7 µs worst, Results above); each step above 6 adds 10 µs to the wake-up, and counts above 6 are not simulated |

The analog top level `gaivo_top` carries the pins above except `clk` and `count`, and these extra pins. The sequencer (`rtl/gaivo_seq.sv`, wrapped for d_cosim in `rtl/gaivo_seq.spice`) sits beside `gaivo_top` and joins it on `settle`, `boost`, `ready` and `vddl`.

| pin | direction | function |
|---|---|---|
| settle | input | from the sequencer, 1 shorts every pseudo-resistor |
| boost | input | from the sequencer, 1 raises the bias lines' current during fast-settle |
| ready | output | to the sequencer's reset, 1 when the bias is up and the gate-bias watch holds |
| vddl | output | the sequencer's rail, switched off in power-down |
| otap, otan | output | OTA outputs, tied to outp and outn; a pair that breaks the signal loop |
| vcmc, vcmt | inout | CMFB output and the OTA's top-tail gate, tied together; a pair that breaks the common-mode loop |
| vrep, vb2 | inout | 5T OTA output and the vb2 line, tied together; a pair that breaks the replica loop |

An instance ties each loop break pair to one net. Only testbenches open them.

## Sequencer timing

The sequencer counts rising edges of `clk` after `ready` rises. Its reset release takes two edges, so the first step is decoded on the third edge. A step lasts one clock cycle in the high range and 16 in the low range. `settle` stays high for `count` steps, or for four when `count` is below 4, and `boost` falls four steps before it. The bias lines need those four steps at their normal current to settle under the gates' load. In the table, edge 1 is the first rising edge after the event, and S is 1 in the high range and 16 in the low range.

| event | settle | boost |
|---|---|---|
| `ready` rises | falls on edge 3 + S·max(count, 4) | falls on edge 3 + S·(count − 4), or on edge 3 when count < 4 |
| `range` changes | rises on edge 3, falls on edge 4 + S·max(count, 4) | rises on edge 3, falls on edge 4 + S·(count − 4), or on edge 4 when count < 4 |
| `ready` falls | rises at once, without a clock edge | rises at once, without a clock edge |

With `count` = 6, `boost` falls on edge 5 and `settle` on edge 9 in the high range, and on edges 35 and 99 in the low range. `ready` falls when the enable or the bias drops, and also when the gate-bias watch in `gaivo_settle` sees vb3 or vb4 leave the level that the gates hold (see Supply changes). When `ready` returns, the sequence starts again from step 0. `make seq` checks every row of this table around the real-number model (`model/seq_bench.sv`), and runs the Icarus reset test (`model/seq_reset.sv`).

## Supply changes

The M2, M3 and M4 gates keep the bias-line levels of the last release on their capacitors, and the pseudo-resistors need seconds to follow a line that moves. A supply or reference change while the front end runs moves vb4 with vdd and vb3 with vref and the reference current, so `gaivo_settle` watches both lines. It holds a dummy M3 gate and a dummy M4 gate, each with a real gate's capacitance, settle switch and pseudo-resistor but no signal coupling, and compares each line with its dummy through a window comparator of 1:3 mirrors. When a line leaves its dummy by the trip level either way, `ready` falls, the sequencer restarts and fast-settle brings the gates to the new levels, about 90 µs later in the high range. The input common mode moves the gates but not the lines or the dummies, so it does not trip the watch.

| case | row | figure | source |
|---|---|---|---|
| 50 mV supply step down in 20 µs, gain 1 to 2 ms later | supply_step_down_gain, every corner | see Results | extracted core, RTL sequencer |
| 50 mV supply step up in 20 µs, gain 1 to 2 ms later | supply_step_up_gain, every corner | see Results | extracted core, RTL sequencer |
| reference cut for 1 ms, gain 1 to 2 ms after it returns | reference_cut_gain, every corner | see Results | extracted core, RTL sequencer |
| supply ramp 1.98 to 1.62 V in 10 ms, gain 1 ms after it | supply_ramp_gain, tt | see Results | extracted core, RTL sequencer |
| nearer trip level of the watch, high range | watch_margin, 20 seeds at ss and ff | see Results | schematic watch, extracted bias |
| nearer trip level of the watch, low range | watch_margin_lo, every corner | see Results | schematic watch, extracted bias |

Each step runs between the corner's supply and 50 mV toward the middle of the range. The testbench reference's input branch follows vdd, as a reference generator on the same supply would. `runs/supply_step_quiet.txt` repeats the step with that branch held at its starting level, so that the reference current falls by about a factor of four (schematic). In the low range a step of the sequence is 16 clock cycles, so with `count` = 6 the bias is back 1.0 to 1.7 ms after a supply step. No row covers the low range.

## Model

The real-number model `model/gaivo_model.sv` covers gain, both upper edges and wake-up, and runs the sequencer RTL unchanged with `ready` on its reset. It integrates the charge balance at the virtual ground and at the output of one half-circuit in 50 ns steps. Its parameters are inputs, given to the runner `model/gaivo_model_tb.sv` as a file of name and value pairs.

The bench `model` derives the parameters at each corner from short block runs of the netlists that the sign-off simulates, runs the model in Icarus Verilog, and runs the transistor wake-up with the sequencer RTL beside it, at count 6 and at count 0. Every wake-up time comes from one measure. The differential output is projected on the 5 kHz tone over one-period windows that start every 0.1 µs from enable, whether `settle` is high or not. The wake-up time is the first point after enable from which every window holds the amplitude within 1 % of its final value and the common mode stays within 1 mV of its final value. The windows are fine enough to resolve how the loop settles after the release, so a model whose transconductance or load is wrong reads a different time.

The final values come from a settled reference, because the end of a wake-up record can still be moving in a wrong model. On the transistors they come from a deck of their own that holds only the settled circuit (operating point and 5 kHz AC), and both wake-up runs, at count 6 and at count 0, are judged against them. The count-0 run ends at 0.6 ms. In the model they come from the last period of a 5 ms run, which must agree with the period 1 ms before it within 0.1 % and 0.1 mV, or the bench fails.

| parameter | block run |
|---|---|
| cs, cf, cg | capacitor network and OTA gate capacitance, from .ac of the block fixtures |
| cl_hi, cl_lo | output load in each range, ADC load included |
| gm_hi, gm_lo, go_hi, go_lo | OTA with its bias and CMFB, loop open, in each range |
| r_pseudo | lower band edge of the closed loop, gmin included |
| vcm, vcm_pd | output common mode running and in power-down |
| t_ready_hi, t_ready_lo | enable to `ready` from power-down, each range |
| tau_bias, tau_cm | recovery of the core current and of the output common mode after enable |

The transistors' common mode slews after enable rather than decaying, so `tau_cm` is the first-order constant that reaches 1 mV of final when the transistors do, the tolerance of the wake-up measure.

The bench holds the model to the transistors of the same corner on the rows below. The transistors' gain and edges come from the closed-loop AC block run. The core is extracted and the capacitor network and settle switches are on the schematic.

| row | figure | limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|---|
| model_wake | wake_error_pct, count 6 | ≤ 20 % | 2.86 % (124.30 and 120.84 µs) | 1.08 % (124.52 and 123.20 µs) | 2.91 % (123.57 and 120.07 µs) |
| model_wake_count0 | wake_error_count0_pct | ≤ 20 % | 1.63 % (92.01 and 90.53 µs) | 2.41 % (93.18 and 90.98 µs) | 1.31 % (91.62 and 90.44 µs) |
| model_gain_error | gain_error_db, high range | ±0.2 dB | 0.016 dB | 0.017 dB | 0.017 dB |
| model_gain_lo_error | gain_lo_error_db, low range | ±0.2 dB | −0.013 dB | −0.018 dB | −0.011 dB |
| model_f_upper_hi_error | f_upper_hi_error_pct | ±5 % | 0.64 % | 1.07 % | 0.33 % |
| model_f_upper_lo_error | f_upper_lo_error_pct | ±5 % | −0.85 % | −0.72 % | −1.09 % |

The figures are from the whole run named under Results (model first, transistors second). settle falls 112.56 µs after enable on the transistors and 114.75 µs in the model at count 6, and four steps after the synchronised release at count 0, because a count under four holds settle for four steps.

Runs of the model in Icarus with the tt parameters of an earlier model bench run, made before the gate-bias watch and the four-step floor of `count` and not repeated since, one parameter scaled at a time and compared with the transistors' tt figures, read as follows. Half `gm_hi` reads 37.6 % at count 6 (`tests/test_model_bench.py` runs this case). `gm_hi` × 4 reads −27.0 % and `cl_hi` / 2 −25.3 %, and both move the high-range edge by more than 90 %. `tau_cm` / 3 reads −19.0 % at count 0 and passes. `r_pseudo` / 10 passes every row, because no row compares the lower edge.

## Sequencer flow

`make flow` runs the sequencer RTL through the stock OpenROAD-flow-scripts flow for sky130hd (`flow/config.mk`, constraints in `flow/gaivo_seq.sdc`) and writes everything under `build/flow`. The clock is 100 kHz, every other port is given 2 µs outside the block, and a 5 % early and late derate applies. The flow repairs timing at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners together. OpenSTA then times the routed block once for each corner alone, and `flow/flow_report.py` prints the figures. The fast Liberty corner is at 1.95 V, the nearest that the PDK has to 1.98 V. Both corners use the flow's own extraction at nominal RC.

| figure | value |
|---|---|
| detailed routing violations | 0 |
| worst setup slack, slow and fast | 7996.55 ns, 7998.80 ns |
| worst hold slack, slow and fast | 0.630 ns, 0.161 ns |
| standard cells, without fill and tap | 86 cells, 988.4 µm² |
| die | 60 µm × 60 µm |

The figures are those of the flow bench in the whole run above. The flow's GDS is not checked for DRC or LVS, and the front end does not use it.

Where supply current and ripple are judged, the sequencer runs as the kit's cells instead of the RTL. `make seq-cells` turns the routed netlist and SPEF that `make flow` leaves in `build/flow` into `rtl/gaivo_seq_cells.spice`, the subcircuit `gaivo_seq_cells` with the pins of `gaivo_seq_io` and each routed net's capacitance lumped to vss. The routed netlist holds no tap, fill or decap cell. power_hi, powerdown and seq_ripple place these cells on vddl beside the front end, whose settle and boost stay driven by the bench, and print the cells' own current. Their clock in `benches/sequencer_cells.spice` has a time-step breakpoint every nanosecond through the middle of each edge, because ngspice otherwise crosses an edge in one 10 ns step and the flip-flops take wrong states. The other benches keep the RTL through d_cosim. Note that vddl has no decoupling. In `signoff sim` runs on the extracted core, the cells' rail fell to 1.44 V at ss_0C_1v62 and 1.54 V at tt_27C_1v80 and ff_70C_1v98 at the clock edges, and the cells restarted their sequence 6 times in the power_hi window at ff_70C_1v98 (`sequencer_restarts`).

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model, its runner, the sequencer bench and the reset test |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice testbenches, their post scripts and `measure.py` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurements and the sequencer, their cases and the planted faults |
| `layout/` | one Magic script for each drawn block |
| `runs/` | recorded runs outside the sign-off |
| `doc/` | the datasheet, the design review and the design notes, and the scripts that draw their plots and table |
