Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from schematic runs of the named bench, unless stated. An
entry keeps the figures of the circuit it was written on. Later changes moved
many of them, and the entries whose figures a later change made wrong say so
with "Superseded". The current figures are in the README and the datasheet.

Narrow PMOS mirror master
-------------------------

The top tail was first one 20 um pfet_01v8_lvt against a 2 um CMFB load. The
pair mirrored 6.9 to 1 instead of 10 to 1 at tt, so the CMFB sat 30 mV off and
the output common mode read 0.87 V. The cause is the width dependence of the
threshold in the low-Vt PMOS. Every ratioed mirror is now built from identical
unit devices (the top tail is ten copies of the CMFB load, the bottom tail ten
copies of the reference diode).

DIBL offset in the CMFB
-----------------------

With the output-side drains of the difference pairs on vdd and the reference
side on the diode, the two sides saw 0.5 V different drain voltages and the
output common mode settled 29 mV low. A matched dummy diode now loads the output
side.

Regular PMOS in the stack
-------------------------

A pfet_01v8 of 40 um by 2 um needs 0.91 V of Vsg for 250 nA at tt and 0.98 V at
ss, which two stacked inverters at 1.62 V cannot afford. Every PMOS in the signal
path (M2, M4, M6, top tail) is pfet_01v8_lvt.

Top node placement
------------------

A low-Vt diode under vdd set the top node first. Its Vsg ran from 0.2 V at ff to
0.5 V at ss, which left M3 with 0.10 V of Vds at ss. The vb4 generator now puts a
narrow top-tail copy (0.42 um by 10 um) with its gate on vb4 above the M4 copy,
which holds the top tail Vsd between 0.30 and 0.33 V at all three corners (op of
the block bench with ideal capacitors).

Common-gate share in the low range
----------------------------------

With the replica at the core density, M5 carried only 0.9 nA of the 15.6 nA side
current in the low range at ff, 70 C, the bottom drain node rose to within 0.1 V
of vmid and the low-range edge fell to 6 Hz. The replica is now 25 % under the
core density (11 um against 9.4 um), so M5 and M6 carry about 25 % at tt in the
high range and keep a share at every corner. This costs about 10 % of the M2 and
M3 transconductance.

vb3 follower
------------

An NMOS source follower inside the replica loop would need the 5T OTA output at
vb3 plus a Vgs, above the 1.62 V supply at ss. The 5T OTA now drives the M3
replica gate directly, and vb3 leaves through a unity-gain OTA buffer whose tail
is boosted.

Power-down path through the vb4 generator
-----------------------------------------

Pulling vb4 to vss in power-down turned on the vb4 generator and the M4 copy of
the vbc6 generator, and the power-down bench read 11.7 uA at tt. vb4 and vbc6 now
go to vdd in power-down, and the inner generator nodes that no device holds (s1,
stop, n4) are tied to a rail, which also removes a singular matrix at ss.

Slow vb4 recovery after boost
-----------------------------

A boosted sink alone pulled vb4 610 mV below its level, and the narrow top-tail
copy brought it back so slowly that the M4 gates were frozen 40 mV off when
settle fell. Fifteen more copies of the whole generator now join while boost is
high. At release the M4 gates are within 5 mV of their settled value (wake, tt).

False ready during start-up
---------------------------

The ready comparator rose at 43 us, while the reference was still ramping, and
again while the replica loop was still charging its nodes, so the sequencer
restarted each time. The comparator nodes are now held low in power-down, and an
upper bound (150 % of the unit) keeps ready low while the M3 replica carries the
charging current. The first check of the 5T OTA output against its top rail was
dropped, because at ss the output sits only 0.31 V under the rail.

Slow reference line
-------------------

With 2 um by 8 um units, about 6 pF of gate hung on the reference diode and vbn
took 80 us to rise at 50 nA. The unit is now 1 um by 4 um, and ready rises 44 us
after enable at tt.

Floating bottom plate of C_lo
-----------------------------

In the high range the bottom plate of C_lo floated. It followed the outputs down
from their power-down level near vdd, went below vss and held the output through
the forward-biased switch junction, so the 5 kHz amplitude crept up over
milliseconds and the wake bench read 400 us. The plate is now tied to its own
output in the high range, and the wake bench reads 200 us at tt.

Model bin failure at ss
-----------------------

The M5 copy in the vbc5 generator at 0.42 um by 20 um stops ngspice at ss with a
negative Pclm from the kit's bin for that size, and every testbench that starts
in power-down failed its operating point. The copy is now 0.56 um wide.

gmin
----

A gmin of 1e-14 was tried so that the pseudo-resistors (5e13 Ohm at tt) are not
shunted in the operating point. At ss the power-down operating point of the wake
testbench then failed to converge and fell back to a transient operating point
with wrong final values. The default gmin of 1e-12 is kept. It lies across the
junctions of the pseudo-resistors and of the settle switches, whose bodies sit on
the gate or line side, so it shunts each pseudo-resistor with about 1e12 Ohm and
moves no gate. The lower band edge then reads high (1.1 Hz at tt against 0.035 Hz
with 1e-14), and the noise in band does not change (6.23 against 6.25 uVrms at tt).

Departures from the plan
------------------------

These choices differ from the plan without a failed simulation behind them. They
are kept because the rows pass with them at the three corners.

- The range pin adds fifteen units to the reference diode, so every mirror,
  the CMFB tails included, divides by 16 and the top tail keeps its 1 to 10
  ratio. The line generators therefore run at 1/16 of their current in the low
  range instead of keeping it.
- boost multiplies the tail of the vb3 buffer and the whole vb4 generator by 16.
  vb2 comes from a diode that recovers by itself, and vbn, vbc5 and vbc6 drive
  small gates only.
- vb3 leaves through a unity-gain OTA buffer. vb4 leaves the generator directly.
- The common-gate branches carry about 25 % of the side current at tt, not 15 %
  (see the entry on the low range above).
- The summed transconductance is 20.7 uS per side at tt against the budget's
  24.7 uS, so C_hi is 6.0 pF and C_lo 8.4 pF instead of 9.4 and 7.6 pF.
- Bias, replicas, 5T OTA, buffer, CMFB and ready draw about 0.75 uA against the
  budget's 0.2 uA. The supply power is still 2.25 uW at tt, and NEF misses its
  stretch row (2.72).
- en must stay low until vdd is in range. The start-up testbench ramps vdd with
  en low and times from the rising edge of en.

Diode M2 replica in the low range
---------------------------------

At ff, 70 C in the low range the diode-connected M2 replica had only 58 mV of
Vsd, because its Vsg is that small there. It needed more Vsg than the saturated
core M2 for the same current, so the core M2 and M3 carried 95 % of the side
current and M5 and M6 only 5 % (ac_lo with mismatch gave 47 to 326 Hz in 4 of
12 seeds). A regular pfet for M2 was tried first: at ss it needs more than
0.8 V of Vsg and pinned vb2 at 0 V. The fix turns the replica round. The M3
replica finger is now the diode, fed by seven pmos units, and a 5T OTA with
pfet inputs drives the M2 finger's gate, which is the vb2 line. M2 and M3 are
four 10 um fingers a side against one replica finger, so the ratio is exact.
The share of M5 and M6 is now 24 to 29 % at the three corners in both ranges
(ac_hi and ac_lo operating points, schematic).

Leaking boost switches
----------------------

The first boost copies of the replica were switched in their drains by
minimum-length switches. At ff, 70 C in the low range the open switches leaked
about 2.5 nA into a 2.7 nA replica, so the core carried the whole side current
again. Switching the gates instead kicked rmid to -0.4 V when the gate nodes
were connected. The boost sources now hang on a separate boost master that a
pull-up turns off, and the boost fingers join through 0.5 um switches (a pfet on
the vb3 side, because an nfet has only 0.3 V of Vgs there at ss).

Boost sources on the 50 nA master
---------------------------------

With the boost sources' gates on vbp, about 13 pF of pmos gate hung on the
50 nA master, and vbp took 240 us to settle after enable. The boost sources now
have their own master (fifteen reference units into a 2 x 4/2 diode), so vbp
carries only its units.

ready set at enable
-------------------

The first ready window checked only that the vref branch of the 5T OTA carried
more than half of the rmid branch. vref rises more slowly than rmid after
enable, so the check passed at once and the latch set 0.03 us after the enable
edge (wake, tt). The window now checks both branches against each other.

Power-down through the window units
-----------------------------------

The sense nodes were first pulled to vdd in power-down. Current then ran
backwards through the window units and the 5T inputs into the diode loads, and
the power-down bench read 15.5 uA at tt. The sense nodes are now pulled to vss
in power-down, and the window is built so that low means outside.

Crowbar current in the set gate
-------------------------------

The sense nodes rise only to tail5 (about 1.1 V at ff), so a CMOS gate on them
drew about 0.5 uA at ff, 70 C (power_hi read 2.94 uW). They now drive two
series nfets only, pulled up by one pmos unit until ready is set.

Latch flip at a coarse time step
--------------------------------

At ss the ready latch flipped back for 0.5 us when set fell, in a run with
0.5 us steps, and recovered with ringing between its two nodes. The latch nodes
had only their gate capacitance. An nfet gate of 2 um by 2 um on each node
removed the flip (wake, ss).

Common-mode rejection
---------------------

With M3's body on vss the body effect kept vmid from following the input common
mode, and the M2 and M3 Vth mismatch turned the difference into output
(53.6 dB worst of 20 seeds, cmrr at tt). Offsets put on one device at a time
showed M2, M3 and M4 as the sources, at -81, -81 and -79 dB per mV. M3 now has
its body on vmid in an isolated p-well, which gave 70.4 dB worst. M6 (4 um by
1 um, about 5 mV of Vth sigma) was the next source, and at 16 um by 1 um the
worst seed is 72.7 dB. A top tail at 8 um length and M4 at 4 um length were
tried and changed nothing (70.4 and 69.1 dB), so both were kept as they were.

Slow ready window bench
-----------------------

A dc sweep of rmid in the whole front end took about seven minutes a seed. A
transient ramp on the bias block alone was fast but read the edges 10 to 15 mV
late, because the sense nodes move with a net current near zero at the trip
point. The bench now sweeps rmid in dc on the bias block alone (about one minute
for 20 seeds on 8 cores).

Extracted core and the band edges
---------------------------------

With the core extracted the high-range edge fell by about 7 % (12.4 kHz at ss
against 13.2 kHz on the schematic) and the low-range edge by about 9 %. C_hi is
now 5.2 pF and C_lo 7.5 pF, for 13.7 to 14.3 kHz and 511 to 545 Hz at the three
corners (ac_hi and ac_lo, extracted core). Superseded: the fall came from the replica's 5 um
fingers (see "Replica fingers in another model bin"), and the capacitors are now
sized for the yield at the crossings (see "Band-edge yield at the worst
crossings").

Common-mode release at the trough
---------------------------------

cm_wake, which releases settle at the trough of 100 mV peak of 50 Hz common
mode and measures the 1 kHz gain at the next peak, reads 24.97 dB at ss with
the extracted core, under its 25 dB row. The tone fit in post_tone was also
found to let a second tone leak into the amplitude through its drift term (up
to 0.3 dB), so it now fits the 50 Hz tone beside the measured one. The row is
listed as unmet in signoff/pending. The gates store the input common mode at
release, and at ss the peak that follows leaves M1 too little Vds.

A probe of that run showed that M3, not M1, sets the loss. At the peak the gates
sit about 0.17 V above their stored level, the mid node follows them, and M3's
Vds falls from 0.19 V to 26 mV while M4 keeps 0.31 V. The M6 copy in the vbc6
generator (0.42 by 12 µm) gave M4 the larger share of the top inverter's room.
At L = 6 µm both have about 0.25 V at ss and 0 C, and cm_wake reads 25.79 dB
(extracted core). The opposite case, settle released at a peak and the gain
read at the trough, reads 25.73 dB with the new copy and 25.82 dB with the old
one. L = 4 µm gave 25.85 dB and 25.63 dB, so 6 µm was kept as the balance.

The shorter M6 copy costs CMRR. The 20-seed run at tt reads 72.8 dB worst
(whole run, extracted core) against 78.6 dB before, because M4 keeps less Vsd
and so less output resistance. The stretch row (70 dB) still holds.

Low-range start-up at ff and 70 C
---------------------------------

startup_lo judges the mid node, the output common mode and the supply current
against a DC solution of a settled copy of the front end. At ff_70C_1v98 the
supply current stayed at 252 nA, against 210 nA at DC, to the end of the 4 ms
record, so the bench gave no value there.

The first analysis of this was wrong. It blamed the levels stored on the
gates: the extracted run showed g4 41 mV below vb4, and a probe showed vb4 at
1.466 V while boost was high against 1.713 V at the normal current. The second
finding is a real fault (next section), but it is not what held this row. A
probe that saved every device current (ngspice's savecurrents option) at the
end of the record and compared it with the settled copy's DC solution found
the bias lines within 2 µV and the core's gates within 1.7 mV of DC, and 42 nA
through the vddl header that the settled copy did not carry. The sequencer's
output cells (two minimum-length inverters per line) leak 21 nA per line
through the off pfet at ff and 70 C, and the settled copy had no sequencer on
its vddl. The cells are now a subcircuit of their own (gaivo_seq_out), and the
settled copy carries them with settle and boost low. startup_lo then reads
4.97 µs after the release at ff_70C_1v98 (signoff sim on the schematic), with
the old vb4 switch and with the new one alike. In the high range the same
42 nA is about 3 % of the supply current and stayed inside the start-up row's
5 %, so that row's margin at ff was smaller than it read.

The crossing run shows what stores the wrong level. At ss_70C_1v62_rc_low the
start-up bench reads the mid node 11 mV below its DC value at the end of the
record. A probe of that run shows vb2, vb3 and vb4 still 11 mV, 12 mV and 18 mV
from final when settle falls 20 µs after boost, because the gates load the
lines while settle is high and the generators have dropped back to their
normal current. Each line reaches its final level within about 30 µs once the
gates are released, but the gates keep what they stored. The same start-up
bench failed in this way at four of the ten crossings. The replica loop with
the gates on its line has a unity-gain frequency of only 3.7 to 4.6 kHz
(loop_settle_hi), so its time constant is about 40 µs against the 20 µs gap.
boost now falls four steps ahead of settle (on the first step when count is
below 4), and the start-up bench holds at those four crossings (117.5 µs).

Boosted vb4 switch
------------------

While boost is high, fifteen boosted copies of the vb4 generator join the line
through a switch between their diode and vb4. That switch was an nfet (4 by
0.15 µm) with its gate at vdd, so its Vgs was only vdd - vb4, about 0.5 V at the
top of vb4's span, and it needed about a quarter of a volt across it to pass the
boosted current: vb4 sat at 1.466 V against 1.713 V at the normal current
(ff_70C_1v98, low range; 102 mV low at ff in the high range). After each
wake-up the normal generator had to pull the line and the gates on it back
from there.

The first fix, a pfet (2 by 0.5 µm, gate on boost_b) in place of the nfet, was
right at the top of the span and wrong at the bottom: at ss_0C_1v62 in the high
range vb4 is 0.79 V, and the pfet, its source on the boosted diode's drain
just above vb4 and its body on vdd, barely conducts there. The line fell to 0.11 V while boost was
high, the gates stored 0.64 V against 0.79 V at the release, and cm_wake_peak
read 24.61 dB at ss (whole run on the extracted core; 25.69 dB with the nfet).
The switch is now a transmission gate, the nfet as before and the pfet beside
it. With boost high, vb2, vb3 and vb4 are within 18 mV of their normal levels
in both ranges at the three corners (bias_boost: 15.1, 13.7 and 17.9 mV worst
at ff, tt and ss, extracted bias, signoff run of gaivo_bias). An own row of
gaivo_bias, boost_line_error, holds them within 20 mV. No row looked at the
lines while boost is high before.

Model common mode in power-down
-------------------------------

The first model held its outputs at 0 V in power-down and scaled the common-mode
rate with the bias. At count 0 it then woke 25 µs later than the transistors
(80 µs against 55 µs at tt), whose outputs rest at a level set by leakage
(1.60 V at tt, 0.22 V at ss and 1.98 V at ff). The model now takes that level
as the parameter vcm_pd from the same start-up run, and the common mode settles
with tau_cm alone.

Crossing summary of the seed rows
---------------------------------

The summary at the end of runs/crossings.txt gave the 20-seed edge rows
(f_upper_hi_seeds, f_upper_lo_seeds) the nominal edge of each crossing, 12.16
kHz and 442 Hz at worst, while the run lines above it showed the worst seed at
10.41 kHz and 382 Hz (sample 18 at ss_70C_1v62). runs/crossings.py took the
figure of every row from the bench's nominal line. It now takes a row with
samples from the figure that signoff judged, with the sample, and a verdict
without a figure fails the run (tests/test_crossings.py). The runs themselves
were not affected; the report was written again by make crossings.

Reference current under a supply change
---------------------------------------

The bench reference is a pfet_01v8 mirror whose input branch ran from a
separate, quiet bench supply while its output device sat on vdd. Any change of
vdd then changed the output device's Vsg as well, about 3 % of the 50 nA per
millivolt in weak inversion. A 50 mV step of vdd moved the reference by a factor
of about four, and 1 mV of ripple at 1 kHz moved it by 1.4 nA, which mismatch
turned into differential output: the supply rejection read 41.3 dB worst of 20
seeds at tt (runs/psrr.txt before this change). A reference generator on the
same supply keeps its current when vdd moves, so the input branch's supply now
follows vdd (benches/supply.spice), while its current is still kept out of the
IP's supply current. The supply rejection then reads 71.0 dB worst of 20 seeds
at tt (psrr, signoff sim, extracted core), and the 50 mV supply steps hold the
gain at every corner without further change (25.90 to 25.92 dB).

The held level of the gates
---------------------------

With the reference held, a 10 ms ramp of vdd from 1.98 to 1.62 V with en high
still left the 1 kHz gain at 24.86 dB 1 ms after the ramp (supply_ramp, tt,
extracted core). The gates keep the line levels of the last release on their
capacitors while vb4 follows vdd and vb3 follows vref, and the pseudo-resistors
take seconds to bring them back. gaivo_settle now holds a dummy M3 gate and a
dummy M4 gate, each with a real gate's capacitance, switch and pseudo-resistor
but no signal coupling, and compares vb3 and vb4 with them. When a line leaves
its dummy by the trip level either way, ready falls and the sequencer runs
fast-settle again. During the ramp this happens about every 0.93 ms (10
times), and the gain reads 25.90 dB 1 ms after the ramp. A 50 mV step down
trips the watch at the three corners. A 50 mV step up moves vb4 by less than
the trip level, and the core holds its bias without a restart.

The watch also mends the case with a reference that moves with the supply. With
the reference's gate supply held at its starting level, a 50 mV step down
moves the reference by about a factor of four, and the gain 1 to 2 ms later
reads 25.87, 25.85 and 25.88 dB at tt, ss and ff (runs/supply_step_quiet.txt,
schematic). The review of the closed specification read -0.67 dB for 40 mV in
that case without the watch. A 180 mV step of that kind at ss cuts the
reference to under 1 % and reads 20.5 dB. That is a lost reference, not a
supply step, and no row asks for it.

Trip window of the watch
------------------------

The first watch tripped at about n UT ln 2 (29 mV at tt) and drove the ready
gate from the comparator outputs directly. A review of the change found three
faults. A tripped comparator output falls only to its tail, about vb4 - Vgs,
which lies above half the supply at ff (0.92 V against 0.99 V in the high range,
1.24 V in the low range), so the vb4 watch could not pull ready low there. Each
comparator output now drives a pfet onto one trip node that a reference unit
pulls down, and that node gates ready. The dummies were 1.1 pF against about
2.2 pF on a real gate, so they followed a slow drift twice as fast as the gates.
They are now 2.1 pF. The window was measured from an operating point, where the
dummies sat at the lines. It is now measured at ready, from a release of
settle with boost falling four steps ahead, as the sequencer drives them
(watch_window, watch_window_lo). Measured that way the lines are still moving
by up to about 15 mV at the release at ss, and with the 1:2 mirrors the nearer
trip level fell to 8.9 mV in one of 20 seeds at ss. The mirrors are now 1:3.
The nearer trip level is 21.0 mV worst of 20 seeds at ss and 27.9 mV at ff in
the high range, and 32.4 to 38.9 mV at the three corners in the low range
(signoff sim, schematic watch on the extracted bias).

Counts under four
-----------------

With count 0, boost and settle fell on the same clock edge, so the gates were
released while the lines were still leaving their boosted levels. The review
found the tone 12.4 dB low for the whole wake-up record at tt, and at ss one of
four seeds left a gate 25 mV off, just past its trip level, so the watch
restarted fast-settle every 100 us without end. The sequencer now holds settle
for at least four steps, so boost leads it by four steps whatever the count.
The wake-up at count 0 reads 220.2 to 220.7 us at the three corners (own row
wake_count0, extracted core). Over six seeds at ss settle fell once, 92.5 us
after enable, in every seed. The wake figure itself cannot be read over seeds,
because the settled copy in the bench draws its own mismatch, and its common
mode differed from the running circuit's by up to 12.6 mV.

Watch comparators in power-down
-------------------------------

The first watch pulled its comparator outputs to vss in power-down. vb4 goes to
vdd there and turns its input pair on, so each pfet mirror fed an output
pull-down through the pair and the tail node, and the power-down bench read
18.6 uA at ff and 70 C. A pfet header now cuts the mirrors' supply in
power-down, and the bench reads 1.22 nA (powerdown, ff_70C_1v98, extracted
core).

Behavioural source for the bench supply
---------------------------------------

The first step bench made the reference's gate supply with a B source that
mixed a held level and v(vdd). Its operating point failed gmin stepping, the
transient started from a wrong state, and the gain read -94.8 dB at tt. A
linear E source in series with a V source gives the same level, and the
operating point converges.

Sequencer rail at the clock edges
---------------------------------

With the sequencer simulated as the kit's hd cells (rtl/gaivo_seq_cells.spice,
made from the flow's routed netlist), nothing stored charge on vddl, and the
rail fell 180 to 270 mV through the high-Vt header at each clock edge. In
power_hi the cells restarted their sequence by themselves once in the window at
tt and six times at ff. The RTL through d_cosim draws no current, so no earlier
bench could show it. Five 20 um by 20 um nfet gates now decouple vddl (about
17 pF), the rail stays within 32 mV of vdd at tt (seq_ripple), and power_hi
counts no restart at tt.

Clock edges of the cell benches
-------------------------------

At default tolerances ngspice crossed each 50 ns clock edge in one 10 ns step,
which its charge tolerance allows for cells this small, and the flip-flops took
wrong states. The clock of the cell benches (benches/sequencer_cells.spice) has
a breakpoint every nanosecond through the middle of each edge. This makes
power_hi and seq_ripple slow, so their records were shortened to 0.6 and 0.4 ms.

One restart of the cells remains in seq_ripple at tt. settle rises on the clock
edge at 262.5 us while ready, range and the count straps hold steady (a probe of
that run). Its cause has not been found. The cells' outputs do not drive the
front end in power_hi or seq_ripple, so no row moves with it, but in the product
such a restart would run fast-settle again while recording.

Diffusion stress in the tail mirrors
------------------------------------

The first OTA drawing put the ten bottom-tail units in one 12-finger diffusion
with a dummy finger at each end, and the twenty top-tail units in two such
rows. Their references are lone units: XMref in the bias block and the CMFB
load XMd are each one finger in its own 4.58 um diffusion, with 0.29 um
between the gate and either end (sa = sb = 0.29 um). The kit's models raise
the threshold of an nfet_01v8 whose diffusion ends close to its gate, and
change a pfet_01v8_lvt's current with its sa and sb as well, so a copy deep in
a long diffusion does not carry its reference's current. The extracted
netlists carry no sa, sb or sd, so no run of the extracted core can see this.

The ota_tail bench now adds device copies of both tails beside the extracted
cell. Each copy and each reference carries the sa and sb that the layout
scripts draw, and the copies sit on the cell's own tail and top levels. You
can apply tests/faults/ota_tail_shared_diffusion.patch to give the copies the
geometry of the first drawing. The table lists what
`signoff sim signoff/gaivo_ota.toml ota_tail --corner C` printed with and
without that patch (extracted OTA, device copies).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_0C_1v62
     - ff_70C_1v98
   * - Bottom tail over XMref, first drawing
     - 11.14
     - 11.02
     - 11.19
   * - Bottom tail over XMref, units drawn like XMref
     - 9.74
     - 9.54
     - 9.92
   * - Top tail over XMd, first drawing
     - 16.98
     - 16.53
     - 17.59
   * - Top tail over XMd, units drawn like XMd
     - 19.84
     - 19.52
     - 20.31

The copies' drains sit lower than the diode's, which takes 0.8 to 4.6 % off
the bottom tail in both drawings. Divided by the new drawing's ratio, the first
drawing's bottom tail reads 11.29 to 11.54 per ten units, the stress effect
alone. Note that tail_ratio_drawn keeps only 0.5 % of margin at ss_0C_1v62, for
that reason.

Every tail unit is now drawn as its reference is. Each one is the kit
generator's single-finger cell in its own diffusion, placed 0.6 um from the
next as in the bias block and the CMFB, with a dummy unit at each row end and
a tap ring around the row. The bottom tail is two rows of five and the top tail
four rows of five. XMd in the CMFB was already drawn this way and is unchanged.
A KLayout reading of the three GDS files gives 14 nfet diffusions of 4.58 um by
1 um and 28 pfet diffusions of 4.58 um by 2 um in the OTA, and XMref and XMd
with the same size, each with one gate and sa = sb = 0.29 um. The rows
tail_ratio_drawn (9.5 to 10.5) and top_tail_ratio (19 to 21) in
signoff/gaivo_ota.toml hold the copies to their ratios, and the patch above is
planted as a fault against each. Note that the bench takes its sa and sb from
the layout scripts as written, not from the GDS, so you must update it with
any redraw of a unit.

Row ends of the input pairs
---------------------------

The M1 rows were ABBA with the drains at the row ends, so each end dummy had
its gate and both strips on a common-gate node (nbp or nbn). LVS dropped them
as shorted dummies, so no extracted netlist carried their gate capacitance,
which in silicon loads those nodes. M2, M3 and M4 were AABBBBAA rows, where one side held both row
ends and so saw a different diffusion stress from the other.

Every pair row is now AABB, with a source strip at each end and one finger of
each side at the ends, and the next row is BBAA for a common centroid. M1 keeps
its two stacked rows of 2.5 um fingers. Its end dummies have their gates and
outer strips tied to vss, so each is an off device between the tail and vss.
These four devices are in the schematic (XMdum1 to XMdum4), so LVS matches
them. Together they leak 8.4 pA from the tail at ff and 70 C against the tail's
500 nA (an ngspice operating point of the four devices alone, kit models at ff,
drains at the ac_hi tail level of 0.416 V). M2, M3 and M4 are each two 6-finger diffusions side by side, each with
two 10 um fingers a side, and their dummies stay on the source. The OTA grew
from 56.2 um by 92.0 um to 54.4 um by 109.9 um (5981 um2,
`signoff run signoff/gaivo_ota.toml`).

The redraw leaves the extracted front end almost unchanged. At tt_27C_1v80,
ac_hi reads 25.938 dB and 14.232 kHz against 25.938 dB and 14.236 kHz with the
first drawing, and noise_hi reads 6.634 uVrms against 6.638 uVrms
(`signoff sim signoff/gaivo.toml ac_hi --corner tt_27C_1v80` and the same for
noise_hi, extracted OTA, bias and CMFB). With the new drawing ac_hi reads
25.929 dB and 13.66 kHz at ss_0C_1v62 and 25.937 dB and 14.32 kHz at
ff_70C_1v98, and noise_hi reads 7.31 uVrms at ff_70C_1v98.

Replica fingers in another model bin
------------------------------------

The bias layout drew the M3 and M2 replica fingers (XM3r, XM2r) and their boost
copies as 5 µm fingers, about 70 devices in the extracted bias. The kit bins
nfet_01v8_lvt and pfet_01v8_lvt by width, and 5 µm falls in another bin than
the core's 10 µm fingers, so the replica was not a copy of the core. LVS
merges parallel fingers and passed. Each replica group is now one diffusion of
10 µm by 2 µm fingers, as in the core: an end dummy, the replica finger, the
fifteen boost fingers and another end dummy. The replica finger and the boost
fingers each leave one drain strip without a partner finger, so that strip
ends the diffusion against a dummy whose gate, source and drain are tied to
it. Every finger then has a neighbour on both sides, and LVS drops the
dummies. The extracted bias holds no 5 µm finger now. The block's own rows
hardly moved. The table gives the worst corner and the span over the three
corners (signoff run of gaivo_bias, extracted bias, before and after the whole
rework of the drawing).

================== ============================== ==============================
Row                Before                         After
================== ============================== ==============================
replica_mid_error  -3.97 mV (ff), -3.97 to 1.46   -3.81 mV (ff), -3.81 to 1.68
boost_line_error   17.88 mV (ss), 13.70 to 17.88  17.87 mV (ss), 13.69 to 17.87
================== ============================== ==============================

After the redraw the core follows the replica more closely. At tt the core's
mid node sits 0.4 mV from the replica's (0.8994 against 0.8990 V), where it sat
11.7 mV away before (0.9104 against 0.8988 V), and the upper band edge moved
from 14.24 to 15.01 kHz, with 12.86 to 16.82 kHz over 20 seeds against 11.97 to
16.73 kHz (ac_hi, signoff sim at tt_27C_1v80, extracted core). The bin change
of the replica is the likely cause, but the new wiring was not simulated apart
from it. The wake-up at tt reads 241.1 µs against 240.6 µs, and 221.1 µs
against 220.6 µs at count 0 (wake, same run conditions).

Diffusion context of the bias mirrors
-------------------------------------

The extracted netlists carry no sa, sb or sd, so no simulation shows a mirror
whose reference sits in another diffusion than its copies. Every mirror of the
bias block was read in the layout script, and the row of XMref and the replica
groups were measured in the GDS. The reference diode XMref and all its copies
are single-finger units (nfet_01v8, 1 µm by 4 µm), each in its own diffusion
with 0.29 µm strips (sa = sb = 0.29 µm), with one dummy unit at each end of a
row. The PMOS master XMpd and its copies on vbp, the gboost diodes and their
copies, and the loads of the 5T OTA and of the ready window are drawn the same
way. The replica was the exception, with XM3r and XM2r in two-finger diffusions
and their boost copies in one of 30 fingers. They now share one diffusion per
group. There the replica finger has sa = 2.58 µm and sb = 36.93 µm, and its
BSIM4 stress term 1/(sa + L/2) + 1/(sb + L/2) is 0.306 per µm, inside the 0.174
to 0.330 per µm of the core's own M3 and M2 fingers in their ten-finger
diffusions. The boosted vb4 diodes (XM4cb, 8 µm fingers) are not unit copies of
the M4 copy XM4c (2 µm), because the schematic sizes them apart, and they were
left as drawn. The kit's models carry no well-proximity terms, so the distance
of a unit from a well edge was not compared.

Bias block area
---------------

The bias layout was 146.9 µm by 203.5 µm (29886 µm²), 5.8 times the OTA. Every
net with more than one track had an m3 column in a bus at the left edge, so
each of its tracks ran in from the edge of the block, and no two tracks of a
channel shared a level. The nfet logic sat at the bottom and the pfet logic at
the top, so every logic net crossed the whole block. The drawing now differs as
follows:

- Only the switching nets that leave the two logic rows keep columns at the
  left edge, with the two rails beside them as a shield. Every other column
  runs over the rows, in the free slot nearest the middle of its stubs, and a
  switching column never takes a slot next to a bias column over the same
  channels.
- The tracks of a channel are packed into levels by their span from the stubs
  to the column. Switching nets take the lowest levels, then a free level,
  then the rails and bias lines, as before.
- The strip tracks run on under the row they serve, over its tap strip and up
  its narrowest diffusion. A row whose gates need one track carries it along
  its gate bars.
- The pfet and nfet logic rows lie together at the bottom, with the capacitors
  right of the pfet row. The boosted vb4 diodes sit beside the nfet logic, and
  the M4 and M6 copies beside the divider diodes.
- The M3 and M2 replica groups share one row, 4.5 µm apart for the deep n-well.
- Rows on the same body (the nfet mirror rows, the vdd pfet rows) stand 0.6 µm
  apart where their tracks allow, against 2 µm before.

The block is now 120.6 µm by 118.6 µm (14301 µm²), 2.4 times the OTA's 5981
µm² (2.8 times the first OTA drawing's 5168 µm²; superseded by the larger input
units, see "Ready window margin on the redrawn bias"), with 2252 fF of wiring against 3383 fF (signoff run of gaivo_bias,
extracted bias). Two faults were met on the way. A column that reached the
channel beside the capacitors ran over their m3 bottom plates and shorted vbot
and n4b to vss in LVS, so a column that reaches either of the first two
channels stays left of the capacitors. A column via next to a strip via of the
same net left a 0.11 µm notch between their m2 pads (m2.2), so the tracks are
now as wide as the via pads (0.38 µm).

Make targets and the drawn blocks
---------------------------------

A wrong device name typed into ``cells/gaivo_ota.spice`` left ``make typ``
printing its figures with exit 0, because every target simulates the drawn
blocks extracted from their GDS and only the blocks' own sign-off ran LVS. A
missing ``$PDK_ROOT`` gave only "magic stopped early", and Magic's messages made
up most of what ``make typ`` printed.

Every target that simulates the extracted core now depends on ``make lvs``,
which runs ``signoff run signoff/CELL.toml --only lvs`` for each drawn block and
stops with the block's name on the first mismatch. ``make tools`` names a
``$PDK_ROOT`` that is unset or holds no sky130A and any of ngspice, Magic and
``signoff`` that is missing, and the layout rule waits for it. Magic writes to
``build/gds/CELL.log``, which is shown only when the GDS is not written.
``tests/test_make_checks.py`` applies ``tests/cases/ota_wrong_device.patch`` to
a copy of the project and shows that ``make typ`` stops at LVS of gaivo_ota
before any simulation, and that the unpatched copy passes ``make lvs``.

Ready window margin on the redrawn bias
---------------------------------------

The bias redraw changed the order of the devices in the extracted netlist, so
the fixed seeds drew other mismatch. One seed of twenty (sample 14) then left
the regulated rmid 6.2 mV from the ready window's low edge at ff_70C_1v98 and
8.9 mV at ss_0C_1v62, against 10 mV for ready_margin (whole signoff run, extracted
bias). The low-Vt pfet input units of the 5T OTA and the window (1 um by 8 um,
about 3.9 mV of Vth sigma each) set both the regulated point and the window
edges. They are now 2 um by 16 um at the same W/L. On the schematic over 20 seeds
at ss_0C_1v62 and ff_70C_1v98 the margin's sigma fell from 4.2 to 4.6 mV to 2.7
to 3.5 mV, and its worst from 19.6 to 23.9 mV. With the bias extracted the worst
of the 40 seeds reads 23.9 mV (``signoff sim signoff/gaivo.toml ready_window
--corner ff_70C_1v98,ss_0C_1v62 --samples 20``). The larger units took the bias
block to 166.2 um by 120.7 um (20064 um2), 3.4 times the OTA's area.

Band-edge yield at the worst crossings
--------------------------------------

``make edge-yield`` runs both upper edges over 100 seeds at the two crossings
that lie nearest each edge's limits in ``runs/crossings.txt`` (ss_70C_1v62 and
ff_0C_1v98 for both edges), with the core extracted. Once the replica was drawn
in the core's bin, the extracted edges rose to the schematic's, and the run gave
the high edge 2.49 sigma and the low edge 1.72 sigma below their upper limits at
ff_0C_1v98, with 1 and 4 of 100 seeds outside. The load capacitors had been sized
on the extracted core with the replica's share error (see "Extracted core and
the band edges"), which hid this.

Most of the spread is the bench reference's mismatch. Seeds with mismatch left
in one group of devices at a time (ac_hi at ss_70C_1v62, schematic, 20 seeds)
gave 0.72 kHz of the 0.84 kHz sigma from the testbench reference mirror and
0.53 kHz from the reference diode XMref, each moving every bias current
together, against 0.12 kHz from the OTA and 0.03 kHz from the replica. The bench
mirror stands for the tolerance of an external reference, so it stays as it is
and the datasheet states what it implies. The edges were re-centred instead:
C_hi went from 5.2 to 5.55 pF and C_lo from 7.5 to 8.8 pF, which puts each edge
between its two crossings.

============ =========== ===================== ======================
Edge         Corner      Before (mean, sigma)  After (mean, sigma)
============ =========== ===================== ======================
high range   ss_70C_1v62 12.81 kHz, 0.73, 3.83  12.23 kHz, 0.70, 3.19
high range   ff_0C_1v98  17.08 kHz, 1.17, 2.49  16.35 kHz, 1.12, 3.25
low range    ss_70C_1v62 472.8 Hz, 23.9, 5.14   426.1 Hz, 21.5, 3.53
low range    ff_0C_1v98  676.3 Hz, 43.0, 1.72   610.7 Hz, 38.8, 3.59
============ =========== ===================== ======================

The last figure in each cell is the margin of the mean to the nearer limit in
sigma. Before is a run of ``make edge-yield`` on the circuit with the redrawn
replica and the old capacitors, whose record was replaced. Every margin is now over 3 sigma and no seed of the 400 is outside
(``runs/edge_yield.txt``, extracted core). A first try with C_hi at 5.67 pF left
the high edge 2.97 sigma above 10 kHz at ss_70C_1v62. Larger nfet mirror units
(2 um by 8 um) would cut XMref's part by about half, but they change every drawn
mirror and were not made.

``runs/edge_yield_schematic.txt`` was recorded on the schematic before the
re-centring and is superseded by ``runs/edge_yield.txt``.

Repeated last time point
------------------------

With the bench clock stopped partway through, ngspice wrote the start-up deck's
last time point twice, and the start-up post script failed with "not strictly
increasing" at every corner of a clean-clone run. ``measure.read_table`` now
drops the first of two rows at the same time, keeping the row that ngspice
kept, and a time that runs backwards still fails (tests/test_measure.py).
