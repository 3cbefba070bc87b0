Design review
=============

The plan was reviewed twice before and during the first build, each time by
working concrete cases through it. This table keeps each fault that held, its
fix and the run that covers it. Figures are from schematic runs of the whole
sign-off at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98. Severity is high where a
specification row fails, medium where a margin or a mode is lost.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - The DDA output vcmc was a high-impedance node, so the common-mode loop had
       two low poles and about 2 degrees of margin.
     - high
     - The DDA is loaded by the diode that is the top tail's mirror master.
     - loop_hi and loop_lo, pm_cm_deg: 78.9 degrees worst (ff, high range).
       Passes.
   * - R2
     - At 10 to 30 nA the bias lines could not recharge the gate nodes before
       settle fell, and the gates froze off their bias.
     - high
     - While boost is high the vb3 buffer's tail and the whole vb4 generator run
       at 16 times their current and width. vb2 comes from a diode that
       recovers by itself. boost falls two cycles before settle (four steps
       since the crossing run, see the design notes).
     - wake and startup at every corner: 200 us and 137.5 us worst. Passes.
       The gain 300 us after a range change is recorded in runs/range_change.txt
       (25.92 dB at tt).
   * - R3
     - The wake-up figure was judged against its own frozen end state.
     - high
     - Final values come from a settled copy of the same circuit in the same
       testbench (operating point and 5 kHz AC), and cycles run between the
       input's rising zero crossings.
     - tests/test_measure.py (known answer, frozen signal, both orders, garbled
       input) and the wake row. Passes.
   * - R4
     - The reference pin was both tied to vdd and the mirror's gate.
     - high
     - An NMOS switch separates the pin from the diode, and the pin side is tied
       to vdd in power-down. Testbenches feed ibias from a pfet_01v8 mirror.
     - powerdown at ff_70C_1v98: 3.7 nA. power_hi: 2.25 uW. Passes.
   * - R5
     - The 5T OTA could not drive vb2 down to the M2 gate voltage at ss.
     - high
     - The 5T OTA drives the M3 replica gate, and vb2 comes from a diode M2
       replica. M2 is pfet_01v8_lvt with its well on vmid.
     - ac_hi at ss_0C_1v62: vb2 at 0.315 V, edge 13.1 kHz. Passes.
   * - R6
     - Fast-settle release was tied neither to the bias nor to the supply.
     - high
     - ready rises once the M3 replica current lies between 80 % and 150 % of
       its unit, and the sequencer is reset by ready.
     - startup at every corner (passes). The wake-up with count 0 was first a
       record (56.2 us at tt). It is now the own row wake_count0 at every
       corner, after the fix of W1-R1 below. Passes.
   * - R7
     - The pseudo-resistors collapse at ff and 70 C.
     - high
     - Back-to-back pfet_01v8 pairs of 0.42 um by 0.4 um, about 5e11 Ohm at ff
       and 70 C and 5e13 Ohm at 27 C (block bench).
     - noise_hi at ff: 6.88 uVrms. ac_lo at ff: 25.94 dB, lower edge 2.8 Hz.
       Passes.
   * - R8
     - The edge budget used another slope factor than the noise budget.
     - medium
     - C_hi (6.0 pF) and C_lo (8.4 pF) are set from simulation.
     - ac_hi 13.1 to 13.9 kHz, ac_lo 445 to 527 Hz. Passes at the three
       corners. Later, with the extracted core, the ten crossings of
       runs/crossings.txt gave 12.16 to 16.21 kHz and 442 to 633 Hz. Passes.
   * - R9
     - The flicker share was about half of what the gate area gives.
     - medium
     - M3 is nfet_01v8_lvt, M1 is nfet_01v8 of 10 um by 8 um.
     - noise_hi prints the flicker part: 3.6 to 3.8 uVrms, above the plan's
       2.5 uVrms budget, with the total within the row. Passes the row.
   * - R10
     - The bottom inverter lost its headroom at ff, 70 C in the low range.
     - high
     - vbc5 comes from an M1 copy with its gate on vref under a long M5 copy,
       so the bottom drain node tracks vref - Vgs1.
     - ac_lo at ff: M1 Vds 0.21 V, M5 Vds 0.26 V, 25.94 dB. Passes.
   * - R11
     - The input common-mode range was about +43 mV at ss and 0 C.
     - medium
     - The pin tolerates 100 mV of 50 Hz common mode. At ss the bottom tail has
       0.20 V and the top tail 0.30 V, but M1 has 0.157 V of Vds, under the
       0.178 V that the plan's rule asks.
     - cm_range with 100 mV peak of 50 Hz: 25.90 dB worst (ss), an own row.
       Passes, so the gain holds although the M1 rule is not met on paper.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - In the low range fast-settle ended long before the outputs reached VDD/2.
     - high
     - In the low range each step of count lasts 16 clock cycles.
     - system_lo, an own row (100 Hz gain after a low-range wake-up): 25.74 dB
       worst (ff). Passes. The low-range start-up was built later as the row
       startup_lo: 4.97 us after the release at every corner (whole run,
       extracted core). Passes.
   * - S2
     - A slow supply ramp with en high left the gates at the bias of a lower
       supply.
     - medium
     - en must stay low until vdd is in range. The startup testbench raises en
       50 us after a 1 ms ramp and times from that edge.
     - startup at every corner. Passes.
   * - S3
     - Fast-settle stores the input common mode, so the gates later swing twice
       the budgeted amount.
     - medium
     - None needed for the present headroom. With settle released at the trough
       of 100 mV peak of 50 Hz, the gain at the next peak falls by 0.3 dB.
     - cm_wake, an own row: 25.56 dB at ss_0C_1v62. Passes.
   * - S4
     - boost floated in power-down, and the power-down testbench could not see
       it or the sequencer's rail.
     - high
     - boost enters a NAND stacked on en, and settle a NOR stacked on en_b. The
       power-down testbench ties vddl to vss and drives settle and boost at half
       supply.
     - powerdown at ff_70C_1v98: 3.7 nA. Passes.
   * - S5
     - The model's wake-up row could read 0 % for a model that is far off.
     - high
     - The measure first used for this row could not see a wrong model. Its
       windows started every 5 us and only those from the fall of settle were
       judged, so any model that settled within one step read the release
       time. The review of the closed specification found gm x4, CL / 2,
       tau_cm / 3 and r_pseudo / 10 at 0 % and gm / 2 at 17 %. The row now
       uses windows started every 0.1 us from enable, judged to 1 % of
       amplitude and 1 mV of common mode against settled final values, and
       the bench also compares count 0, the gain and both upper edges with
       the transistors at the same corner.
     - model_wake, model_wake_count0, model_gain_error, model_gain_lo_error,
       model_f_upper_hi_error and model_f_upper_lo_error, from
       ``signoff sim`` of the model bench at the three corners, extracted
       core. Wake-up 0.56 to 2.97 %, count 0 3.45 to 14.44 %, gain within
       0.018 dB, edges within 1.32 %. tests/test_model_bench.py runs a model
       with half gm, which reads 37.6 % and fails. In model runs with the tt
       parameters, one scaled at a time, tau_cm / 3 (-19.0 % at count 0) and
       r_pseudo / 10 still pass. Passes.

Review of the first build
-------------------------

Figures are from the whole ``signoff run signoff/gaivo.toml`` with the core
(OTA, bias, CMFB) extracted and the capacitor network and settle switches on
the schematic, at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - V1
     - Mismatch starved M5 and M6 in the low range at ff, 70 C (5 % nominal
       share, f_upper_lo down to 47 Hz).
     - high
     - The M3 replica finger is the diode and a pfet-input 5T OTA drives vb2,
       so the M2 finger stays saturated. One 10 um finger against four.
     - f_upper_lo_seeds (20 seeds, ff): 493 to 589 Hz. f_upper_hi_seeds
       (20 seeds, ss): 12.07 to 14.99 kHz. Passes.
   * - V2
     - The ready threshold was not a ratio of units, and ready glitched.
     - medium
     - A window of identical 5T input and load units (half a branch against
       a quarter of the other) sets a latch that en clears. The sense and
       reference units do not see equal drain voltages.
     - ready_margin (20 seeds, ss and ff): 17.6 mV worst. Passes. One ready
       edge in every wake run.
   * - V3
     - A common-mode step during fast-settle knocked ready low.
     - medium
     - The latch rides through it.
     - wake_cm_step: 200 us at every corner. Passes.
   * - V4
     - M1 had 0.126 V of Vds at ss in the low range.
     - medium
     - M5 is 16/0.5 and its generator copy two 20 um devices in series.
     - cm_range_lo: 25.80 dB worst (ss). M1 Vds 0.18 V at ss, low range
       (schematic operating point). Passes.
   * - V5
     - The vb3 buffer had no stability evidence.
     - medium
     - The buffer is removed. The replica loop now drives the vb2 line.
     - pm_replica_boost_hi/lo and pm_replica_settle_hi/lo: 79.9 degrees
       worst. Passes.
   * - V6
     - CMRR was 51.5 dB worst of 20 seeds.
     - stretch
     - M3's body is on vmid in an isolated p-well, and M6 is 16/1.
     - cmrr: 78.6 to 103.3 dB over 20 seeds. Met.
   * - V7
     - NEF was 2.72 at tt.
     - stretch
     - Generators, CMFB and ready run at a fraction of the unit. The
       overhead is about 0.40 uA.
     - noise_hi: NEF 2.45 at tt (extracted core). Met, with less margin than
       2.3.

Review of the changed bias
--------------------------

The changed replica bias, ready and boost were read against the
specification by a reviewer who had no part in them, while the bias layout
was being drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - B1
     - With en tied to a 3 ms supply ramp, ready latched near 0.6 V of supply
       and settle was released at 0.96 V. The gain was 7 dB low afterwards.
     - high, outside the pin rules
     - The set node has a pull-up that works before the reference starts.
       The latch has no power-on clear besides en, so en must stay low until
       vdd is in range, as the pin table states.
     - Not simulated after the fix. The startup bench raises en after the
       ramp.
   * - B2
     - A 1 ms loss of the reference at ff did not clear ready, and the gain
       fell by 0.5 dB afterwards.
     - medium
     - The gate-bias watch (W1 below) clears ready when the returning lines
       leave the levels that the gates hold, and fast-settle runs again.
     - Own row reference_cut_gain at every corner: 25.91 to 25.92 dB. Passes.
   * - B3
     - The deep n-well junctions of the M3 pair are not in the netlists.
     - low
     - None. About 66 pA at ff, 70 C by hand.
     - Open.

Review of the closed specification
----------------------------------

The landed front end was run from a clean clone and stressed at the three
corners. The findings mended here are below. The figures in the W1, W4, W5 and W6 rows are
from the run that closed them, before the redraws of W2 and W3 and the
re-centring of W7, and are superseded by the README's results (the same rows
pass there, for example wake 240.7 us and psrr_hi 70.3 dB).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - W1
     - A 40 mV supply step down with en high left the 1 kHz gain at -0.67 dB
       at tt, because the gates kept the bias of the old supply and ready
       stayed latched.
     - high
     - Most of the loss came from the bench reference, whose gate supply did
       not follow vdd, so the step moved the 50 nA by about a factor of four.
       That supply now follows vdd. The gates still keep the old levels
       through slower or larger changes, so gaivo_settle watches vb3 and vb4
       against dummy gates and clears ready when either leaves its dummy, and
       the sequencer runs fast-settle again.
     - Own rows supply_step_down_gain and supply_step_up_gain at every corner,
       reference_cut_gain at every corner, supply_ramp_gain at tt (25.90 dB
       after a 1.98 to 1.62 V ramp in 10 ms, 24.86 dB without the watch).
       runs/supply_step_quiet.txt repeats the step with the old reference
       (25.85 to 25.88 dB). Passes.
   * - W4
     - Supply rejection at 1 kHz was 41.3 dB worst of 20 seeds at tt, and the
       datasheet claimed that a differential ADC rejects the ripple. The
       sequencer's supply current was never simulated.
     - medium
     - The dominant path was the bench reference (above). The datasheet
       sentence is gone. The sequencer runs as the kit's hd cells, from the
       flow's netlist, in power_hi, powerdown and seq_ripple.
     - Own row psrr_hi, 20 seeds at tt: 71.0 dB. Passes. The low range reads
       47.1 dB worst of 20 seeds and gates nothing (W1-R4).
   * - W5
     - The model's wake-up comparison read 0 % for models with gm x4, CL / 2,
       tau_cm / 3 or r_pseudo / 10.
     - high
     - See S5 above. The comparison now resolves the settling after the
       release, and the model's gain and edges are compared with the
       transistors at the same corner.
     - model_wake and the own rows model_wake_count0, model_gain_error,
       model_gain_lo_error, model_f_upper_hi_error, model_f_upper_lo_error.
       tau_cm / 3 and r_pseudo / 10 still pass every row. Passes.
   * - W6
     - The wake-up row read 55 to 242.5 us at tt depending on the tone's
       phase at the enable edge.
     - medium
     - wake and wake_cm_step place the tone themselves so that the release
       falls 20 degrees of the tone after an output peak, the case in which
       the cycle that holds the release misses.
     - wake, wake_cm_step and wake_count0 at every corner. runs/wake_phase.txt
       sweeps 36 phases at tt: worst 244.4 us, placed phase 240.6 us. Passes.
   * - W2
     - The bias layout drew the M2/M3 replica and its boost copies as 5 um
       fingers, in another model bin than the core's 10 um fingers, so the
       extracted common-gate branches carried 39 to 41 % of the side current
       against 27 to 28 % on the schematic.
     - medium
     - The replica and its boost copies are 10 um fingers in one shared
       diffusion per group, with end dummies, as the core rows are.
     - The extracted bias holds no 5 um replica finger (signoff extract of
       gaivo_bias). runs/cg_share.txt gives the common-gate share at every
       corner on the schematic and extracted (design notes, "Replica fingers
       in another model bin"). Closed.
   * - W3
     - The bottom tail was ten fingers in one shared diffusion against a lone
       reference finger, and the top tail alike against the CMFB load, so the
       kit's stress model gave a tail ratio of 11.3 to 11.5 that no extracted
       run could see.
     - high
     - Every tail unit is drawn as its reference is, a lone finger in its own
       diffusion (sa = sb = 0.29 um). Every mirror of the bias block was read
       against its reference.
     - Own rows tail_ratio_drawn and top_tail_ratio in gaivo_ota, on device
       copies that carry the drawn sa and sb: 9.54 to 9.92 and 19.52 to
       20.31. The planted fault ota_tail_shared_diffusion puts the old
       geometry back and fails both rows. Closed.
   * - W7
     - The band edges kept about 2.3 sigma over mismatch at the crossings,
       while CI runs the high-edge seed row only at ss_0C_1v62.
     - medium
     - make edge-yield runs both edges over 100 seeds at the two crossings
       nearest each edge's limits and prints each margin in sigma. With the
       replica redrawn (W2) the low edge kept 1.72 sigma at ff_0C_1v98, so the
       load capacitors re-centre both edges (C_hi 5.55 pF, C_lo 8.8 pF). The
       spread is mostly the bench reference's and XMref's, which move every
       bias current together, and was not narrowed.
     - runs/edge_yield.txt, extracted core: 3.19 and 3.25 sigma for the high
       edge, 3.53 and 3.59 sigma for the low edge, no seed of 400 outside.
       Closed.
   * - W8
     - A wrong device name typed into the OTA schematic left make typ
       printing a result with exit 0, because the extracted layout was
       simulated.
     - medium
     - Every make target that simulates the extracted core runs make lvs
       first, which stops on the first block whose layout and schematic
       differ.
     - tests/test_make_checks.py applies the planted case
       ota_wrong_device.patch to a copy and shows that make typ stops at LVS
       of gaivo_ota. Closed.
   * - W9
     - The bias block was 5.8 times the OTA's area, M1's end dummies hung on
       the common-gate nodes, M2 to M4 used AABBBBAA rows, a missing PDK
       was reported as a Magic error, Magic filled the make output, the
       README mixed the product's pins with gaivo_top's, and the datasheet
       lacked the lower edge, the low range, the input and output limits and
       the supply behaviour.
     - low
     - The bias block is 3.4 times the OTA (20064 against 5981 um2), down
       from 5.8. M1's end
       dummies are off devices on vss. The pair rows are AABB with one finger
       of each side at each end. make names a missing PDK_ROOT, ngspice,
       magic or signoff, and Magic writes to build/gds/CELL.log. The README
       has a table for the product's pins and one for gaivo_top's extra
       pins, and states the output's polarity. The datasheet has the added
       characteristics.
     - tests/test_make_checks.py (missing PDK, missing ngspice). The
       datasheet names the run of each figure. Closed.
   * - W10
     - The datasheet allowed 300 mV peak of common mode on a period-averaged
       gain, and bounded no count for the wake-up.
     - medium
     - Within 100 mV peak; counts 0 and 6 met, 10 us per step above.
     - Datasheet, README. Closed.

Review of the gate-bias watch
-----------------------------

The watch, the bench reference and the new rows were read against the
specification, before the final circuit, by a reviewer who had no part in
them. Figures are from ``signoff sim`` with the core extracted unless stated.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - W1-R1
     - With count 0, boost and settle fell together and the gates were
       released off their bias: 12.4 dB low for the whole record at tt, and at
       ss one seed in four restarted fast-settle every 100 us without end
       (schematic).
     - high
     - The sequencer holds settle for at least four steps, so boost always
       leads it by four.
     - Own row wake_count0 at every corner: 220.2 to 220.7 us. Over six seeds
       at ss settle fell once in every seed. Passes.
   * - W1-R2
     - The vb4 comparator's tripped output sat above half the supply at ff,
       so a 50 mV step down at ff left g4 59 mV off vb4 with ready high.
     - medium
     - A pfet stage turns each trip into a rail-to-rail level, and the
       window is judged at ready.
     - watch_window (high range, 20 seeds at ss and ff) and watch_window_lo
       (every corner). supply_step_down now restarts at ff as well. Passes.
   * - W1-R3
     - In the low range a step is 16 clock cycles, so with count 6 the bias is
       back 1.03 to 1.66 ms after a supply step, and the watch trips up to
       67 us late on its 1/16 tail current (schematic).
     - medium
     - None. The sequencer cannot tell a watch restart from an enable. With
       count 5 or less the low-range restart ends within 1 ms of the trip.
     - No row runs a supply step in the low range. Open.
   * - W1-R4
     - The low-range supply rejection is 47.1 dB worst of 20 seeds at tt.
     - low
     - None yet.
     - runs/psrr.txt. No row. Open.
   * - W1-R5
     - With the bench reference following vdd exactly, nothing states what the
       IP needs from a real reference.
     - low
     - The datasheet states the reference's supply sensitivity that keeps the
       60 dB row.
     - Datasheet, supply rejection. Closed.
   * - W1-R6
     - The dummies had half a real gate's capacitance, so they followed a slow
       drift twice as fast as the gates.
     - low
     - The dummies are 2.1 pF.
     - watch_window. Closed.
   * - W1-R7
     - The README's results were stale after the change.
     - low
     - The results are taken again from the whole run.
     - README. Closed.

