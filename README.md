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
        gaivo_settle ── shorts each pseudo-resistor while settle is high or en is low
        gaivo_seq (SystemVerilog) ── settle, boost; on rail vddl, switched off in power-down
```

## Results

The figures below come from one whole `signoff run signoff/gaivo.toml` of this tree at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98, with the drawn core (OTA, bias, CMFB) extracted and the capacitor network and settle switches on the schematic. The worst corner is given. No figure comes from the model yet.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| peak gain, high range | 25 to 27 dB | 25.91 dB | ss_0C_1v62 | extracted core |
| peak gain, low range | 25 to 27 dB | 25.93 dB | ff_70C_1v98 | extracted core |
| input noise, 250 Hz to 10 kHz, high range | ≤ 8 µVrms | 7.33 µVrms | ff_70C_1v98 | extracted core, .noise |
| upper −3 dB edge, high range | 10 to 20 kHz | 13.67 kHz (12.07 over 20 seeds) | ss_0C_1v62 | extracted core |
| upper −3 dB edge, low range | 350 to 750 Hz | 511 Hz (493 over 20 seeds at ff) | ss_0C_1v62 | extracted core |
| supply power, high range | ≤ 4.7 µW at tt | 1.61 µW | tt_27C_1v80 | extracted core |
| wake-up, high range | ≤ 300 µs | 200 µs | every corner | extracted core, RTL sequencer |
| wake-up with a 100 mV common-mode step | ≤ 300 µs | 200 µs | every corner | extracted core, RTL sequencer |
| power-down current | ≤ 20 nA at ff, 70 C | 1.13 nA | ff_70C_1v98 | extracted core |
| gain after wake-up, whole circuit | 25 to 27 dB | 25.89 dB | ss_0C_1v62 | extracted core, RTL sequencer |
| phase margin, signal loop | ≥ 60° | 89.8° | ff_70C_1v98, low range | extracted core |
| phase margin, common-mode loop | ≥ 45° | 57.6° | ff_70C_1v98, high range | extracted core |
| phase margin, replica loop, settled and during fast-settle | ≥ 45° | 79.3° | ff_70C_1v98, high range | extracted core |
| ready window margin, 20 seeds | ≥ 10 mV | 17.6 mV | ff_70C_1v98 | extracted bias |
| start-up after a supply ramp | ≤ 300 µs | 117.6 µs | ff_70C_1v98 | extracted core, RTL sequencer |
| NEF, stretch | ≤ 2.5 at tt | 2.45 | tt_27C_1v80 | extracted core |
| CMRR at 1 kHz, 20 seeds, stretch | ≥ 70 dB | 78.6 dB | tt_27C_1v80 | extracted core, mismatch |
| model wake-up error | ≤ 20 % | not built | | |
| sequencer bench, reset test, flow | 0 failures, no negative slack | not built | | |

The drawn blocks pass DRC and LVS in their own configurations (`signoff/gaivo_ota.toml`, `gaivo_bias.toml`, `gaivo_cmfb.toml`), each with one row on the block alone.

| block | area | own row |
|---|---|---|
| gaivo_ota | 56.2 µm × 92.0 µm (5168 µm²) | bottom-tail mirror ratio, 9.5 to 10.5 |
| gaivo_bias | 142.2 µm × 202.9 µm (28842 µm²) | replica mid node against vref, ±10 mV |
| gaivo_cmfb | 35.7 µm × 22.2 µm (792 µm²) | common-mode detector offset at full swing, ±5 mV |

![OTA layout](doc/gaivo_ota_layout.png)

![Gain in both ranges](doc/gain_tt.png)

![Wake-up from power-down](doc/wake_tt.png)

The two plots above are schematic runs of the first build at tt_27C_1v80 (`signoff sim` of ac_hi, ac_lo and wake), drawn by `make plots`, and have not been redrawn for this build. The differential output settles with an offset of about 8 mV because fast-settle samples the input tone at the moment it releases the gates. The offset decays through the pseudo-resistors.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the machine's SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Python 3 and the sign-off command `signoff`. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `make wake` | power-down, then enable in the high range, with the sequencer RTL |
| `make corners` | every testbench at every corner, then the 20-seed CMRR run |
| `make runs` | records the gain 300 µs after a range change and a wake-up with count 0 to `runs/` |
| `make layout` | builds the GDS of the drawn blocks from their Magic scripts in `layout/` |
| `make extract` | extracts the drawn blocks, then runs ac_hi, noise_hi and wake at typical with the extracted core |
| `make layout-plots` | redraws the layout plots in `doc/` from the GDS |
| `make crossings` | runs the short benches at ten crossing corners and writes `runs/crossings.txt` |
| `make plots` | redraws the plots in `doc/` from typical runs |
| `make signoff` | the whole `signoff run signoff/gaivo.toml` |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; hold `en` low until vdd is in range |
| inp, inn | input | electrode inputs, AC coupled |
| outp, outn | output | differential output, common mode VDD/2, for a 2 pF load each |
| ibias | input | 50 nA reference current; tied to vdd inside the IP in power-down |
| en | input | 1 runs, 0 powers down |
| range | input | 1 selects the 10 kHz band, 0 the 500 Hz band |
| clk | input | 100 kHz sequencer clock |
| count[3:0] | input | fast-settle length in clock steps after `ready`; in the low range a step is 16 cycles |

`gaivo_top` also brings out the loop break pairs (otap and otan against outp and outn, vcmt against vcmc, vrepf against vrep). An instance ties each pair to one net. The sequencer (`rtl/gaivo_seq.sv`, wrapped for d_cosim in `rtl/gaivo_seq.spice`) sits beside `gaivo_top` and runs on its rail vddl.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches, their post scripts and `measure.py` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurements and the sequencer, their cases and the planted faults |
| `layout/` | one Magic script for each drawn block |
| `runs/` | recorded runs outside the sign-off |
| `doc/` | the design review and the design notes |
