GAIVO biopotential front end
============================

GAIVO is a capacitively coupled, fully differential front end for implantable
and wearable recorders in SKY130. It amplifies an electrode signal by 20
(26 dB) with at most 8 µVrms of input noise over 250 Hz to 10 kHz, and draws
1.7 µW at 1.8 V. A stack-2 inverter-stacking OTA lets four input pairs per side
share one bias current. You select a 10 kHz spike band or a 500 Hz ECG and
field-potential band with the range pin, and you can power the front end down
between recording bursts. Wake-up in the high range takes at most 300 µs from
enable until the output common mode is within 10 mV of its final value and each
cycle's peak-to-peak output for a 1 mVpp, 5 kHz tone is within 5 % of its final
value.

Block diagram
-------------

::

    inp/inn ─ electrodes ─┬─ Cs/4 ×4 ─┐                        ┌── outp/outn (ADC)
                          │  gaivo_capnet (Cs, Cf, pseudo-R, CL) │
                          └─ g1..g4 p/n ─► gaivo_ota ────────────┤
      gaivo_bias ── vbn vb2 vb3 vb4 vbc5 vbc6 ─►    ▲ vcmc       │
      (reference ÷16, replica, 5T OTA,              │            │
       VDD/2, ready, power-down, boost)    gaivo_cmfb ◄──────────┘
      gaivo_settle ── shorts each pseudo-resistor while settle is high or en is low,
                      watches vb3 and vb4 against dummy gates and gates ready
      gaivo_seq (SystemVerilog) ── settle, boost from ready, clk, range, count

The input is split into four capacitors per side, each driving one gate of the
stacked OTA (M1 to M4), and 0.1 pF feedback capacitors from the outputs close
the loop at a gain of Cs/Cf = 20. Common-gate branches sum the signal currents
of the two inverters into the outputs, so the outputs are loaded only by the
load capacitors and the CMFB gates. The replica bias holds the OTA's mid node at
half the supply, and the range pin divides every bias current by 16 and adds a
load capacitor for the low range.

Pins
----

The output is inverted: in the passband, outp − outn = −20 (inp − inn).

========== ========= ================================ =============================================
Pin        Direction Level                            Function
========== ========= ================================ =============================================
vdd, vss   supply    1.62 V to 1.98 V                 supply and ground
inp, inn   input     DC level within the supply rails electrode inputs, AC coupled through the
                                                      input capacitors (8.0 pF each at 100 Hz)
outp, outn output    common mode VDD/2                differential output, for 2 pF each
ibias      input     50 nA in, pin at 0.55 V (tt)     reference current; tied to vdd inside the IP
                                                      in power-down
en         input     CMOS, vss or vdd                 1 runs, 0 powers down
range      input     CMOS, vss or vdd                 1 selects the 10 kHz band, 0 the 500 Hz band
clk        input     CMOS, vss or vdd, 50 ns edges    100 kHz sequencer clock
count[3:0] input     CMOS, vss or vdd                 fast-settle length in steps, at least 4 (a step
                                                      is 16 cycles in the low range); the wake-up
                                                      limit is met at counts 0 and 6, and each step
                                                      above 6 adds 10 µs to the wake-up
========== ========= ================================ =============================================

Drive the logic inputs to within 0.2 V of the rails. Each enters a CMOS
inverter, so a level between the rails draws a through current. The sequencer
meets the analog top level ``gaivo_top`` on four more pins: ``ready`` (out of
``gaivo_top``, high when the bias has started and vb3 and vb4 sit at the levels
the gates hold; it releases the sequencer's reset), ``settle``, ``boost`` and the
sequencer's rail ``vddl``, which is switched off in power-down.

Operating conditions
--------------------

========================== ================= ===================================
Parameter                  Range             Note
========================== ================= ===================================
Supply                     1.62 V to 1.98 V  hold en low until vdd is in range
Temperature                0 °C to 70 °C
Reference current          50 nA             from a high-impedance source; both
                                             upper edges scale with it
Source impedance           10 kΩ per input   electrode model of the testbenches
Output load                2 pF per output   the ADC
Clock                      100 kHz
========================== ================= ===================================

Both upper band edges follow the reference current. The mismatch runs include
the testbench reference's own mismatch (a pfet mirror), which alone moves the
high-range edge by about 6 % per sigma at ss_70C_1v62. Over 100 seeds at the two
crossings nearest each limit, with that reference, every edge keeps more than
3 sigma from its limits (``runs/edge_yield.txt``, extracted core). A reference
with a wider spread narrows that margin in proportion.

Electrical characteristics
--------------------------

The table gives the minimum, typical and maximum over the three corners
tt_27C_1v80, ss_0C_1v62 (res and cap high) and ff_70C_1v98 (res and cap low),
or the worst, median and best of 20 mismatch seeds where the conditions say so.
It is written by ``doc/characteristics.py`` from the whole
``signoff run signoff/gaivo.toml`` that ``.ci/run`` made on a clean clone of
commit b0db8b4. Every figure comes from the extracted core
(OTA, bias and CMFB) with the capacitor network and the settle switches on the
schematic, and figures marked "sequencer RTL" run the sequencer through d_cosim.

.. include:: characteristics.rst

The bench figures below have no row of their own. They come from the same run
(ac_hi, ac_lo and noise_hi, extracted core) or from ``runs/noise_lo.txt``
(``make runs``, extracted core, recorded with the earlier load capacitors of
5.2 pF and 7.5 pF, which do not change the operating point or the in-band noise
materially).

============================== ======================================== ====== ====== ====== =====
Parameter                      Conditions                               Min    Typ    Max    Unit
============================== ======================================== ====== ====== ====== =====
Lower -3 dB frequency          high range                               0.99   1.15   4.16   Hz
Lower -3 dB frequency          low range                                0.97   1.12   4.10   Hz
Input capacitance              each input, 100 Hz, high range           6.90   7.96   9.10   pF
Supply current                 operating point, high range              0.854  0.908  0.989  µA
Supply current                 operating point, low range               0.112  0.148  0.211  µA
Input noise                    1 Hz to 500 Hz, low range                5.03   5.37   5.99   µVrms
ibias pin voltage              50 nA, high range                        0.501  0.554  0.595  V
Output common mode             high range                               0.812  0.903  0.995  V
============================== ======================================== ====== ====== ====== =====

The lower edge rises at ff and 70 C because the pseudo-resistors leak more.

Supply rejection and distortion are recorded by ``make runs`` in
``runs/psrr.txt`` and ``runs/thd_lo.txt`` (extracted core, ``signoff sim``).
The supply rejection in the high range is also the own row psrr_hi, 20 seeds at
tt. The testbench reference's input branch follows vdd, as a reference
generator on the same supply does.

================================= ================================= ===============
Parameter                         Conditions                        Value
================================= ================================= ===============
PSRR to the differential output   1 kHz, high range, 20 seeds       70.2 dB worst
                                  at each of the three corners
PSRR to the differential output   1 kHz, low range, 20 seeds        46.5 dB worst
                                  at each of the three corners
Supply to output common mode      1 kHz, high range, tt             0.51 V/V
Harmonic distortion, 2nd to 5th   5 mVpp, 100 Hz, low range         0.0013 to 0.013 %
================================= ================================= ===============

The output common mode follows VDD/2, so half of a supply ripple appears on both
outputs. Mismatch turns part of it into differential output inside the front
end, which the table gives. The reference current also reaches the output
through mismatch. With a reference that moved about 3 % per millivolt of
supply, the high-range figure fell to 41.3 dB worst of 20 seeds, so the
reference must move by less than about 0.2 % per millivolt of supply at 1 kHz
to keep 60 dB. That bound is an estimate from the two 20-seed runs at tt, not a
simulated figure. The distortion was simulated with nominal devices, whose
symmetry cancels the even harmonics. It is highest at ff_70C_1v98 (0.013 %) and
0.0015 % at tt.

Input and output limits
~~~~~~~~~~~~~~~~~~~~~~~

The input capacitors block DC, so an electrode offset anywhere within the supply
rails is held across them and never reaches the OTA. A change of that offset
while the front end runs is an input step, amplified by 20 like any signal, and
decays with the lower band edge. Keep such a step, together with the signal,
inside the largest input below, or release fast-settle again by cycling ``en``.

``make runs`` records the distortion against the input's size in the high range
(``runs/thd_hi.txt``, extracted core, harmonics 2 to 5 of a 1 kHz tone) and in
the low range (``runs/thd_lo.txt``). Both records were made before the load
capacitors were last re-centred (by about 7 % and 17 %).

=============================== =================================== ================
Condition                       Total harmonic distortion           Output
=============================== =================================== ================
20 mVpp, 1 kHz, high range      0.014 % (tt) to 0.035 % (ss)        395 mVpp
40 mVpp, 1 kHz, high range      0.30 % (tt) to 1.03 % (ff)          779 to 791 mVpp
60 mVpp, 1 kHz, high range      2.2 % (tt) to 3.9 % (ff)            1126 to 1155 mVpp
5 mVpp, 100 Hz, low range       0.0013 % to 0.013 %                 98 mVpp
=============================== =================================== ================

The largest input is therefore about 40 mVpp differential, 0.8 Vpp between the
outputs, where the distortion reaches 1 % at ff_70C_1v98. The gain at 40 mVpp is
within 0.15 dB of its small-signal value at every corner.

The input common mode may swing with mains interference. With 100 mV peak of 50
Hz on both inputs the own rows hold the gain at every corner: cm_range_gain and
cm_range_lo_gain in both ranges, and cm_wake_gain and cm_wake_peak_gain with
fast-settle released at a trough or a peak of the interference and the gain
taken at the far extreme (25.77 dB worst, ss_0C_1v62, extracted core, CI run of
b0db8b4). The gates keep the charge of the release, so a common-mode swing moves
every OTA gate with it and the stacked inverters' currents follow. At 300 mV
peak the gain fails at the trough of the interference, and at ss_0C_1v62 the
front end stops amplifying when fast-settle releases at a peak. Keep the
common-mode interference within 100 mV peak.

.. image:: gain.png

.. image:: noise.png

.. image:: cmrr.png

Power-up and wake-up
--------------------

Hold ``en`` low while the supply ramps, and raise it once vdd is inside its
range. In power-down the bias, the OTA and the sequencer's rail are off, and the
front end draws about 1 nA. After ``en`` rises the reference starts the bias,
and ``ready`` rises once the replica's mid node is inside its window (about
25 µs after ``en`` in the high range and 270 µs in the low range at tt). With
count 6, settle falls 112.5 µs after ``en`` in the high range at all three
corners (wake bench of the run above), and 1213 µs (ss) to 1303 µs (ff) after it
in the low range (an earlier run, on the bias before its redraw). The sequencer then
holds fast-settle for ``count`` steps, which shorts each pseudo-resistor so that
the gates reach their bias at once. ``boost`` runs the bias lines at 16 times
their current until four steps before the release.

.. image:: wake.png

The plot shows a wake-up with count 6 in the high range at tt_27C_1v80. The
differential output carries an offset after the release, which decays through
the pseudo-resistors with the time constant of the lower band edge (about
0.14 s in the high range).

Offset at the release
~~~~~~~~~~~~~~~~~~~~~

Every gate node of the OTA is held on its bias line (M1's on the output) until
settle falls, and then keeps the charge of that moment. Three parts of that
charge leave an output offset. The figures below are estimates by hand from the
schematic's capacitances, not simulated figures.

========================== ===================================== ===================
Source                     Estimate                              Output, differential
========================== ===================================== ===================
Input at the release       gain times the differential input at  20 × vin(release),
                           that moment                           ±10 mV for 1 mVpp
kT/C of the gate nodes     2.6 pF per gate node, four gates a    0.7 mV rms
                           side weighted by their gm, over Cf
Switch charge injection    0.2 fC per minimum transmission gate, under 0.5 mV
                           20 % of it unmatched between sides
========================== ===================================== ===================

The input at the release dominates whenever a signal is present, so release the
front end while the electrodes are quiet if the first samples matter. Each gate
node sees its own split network of Cs = 2 pF and Cf = 0.1 pF, so a charge error q
on one gate moves the output by q/Cf weighted by that pair's share of the
transconductance. kT/C on 2.6 pF is 40 µV rms at a gate, 0.52 mV rms at each
output with four equal shares, and 0.7 mV rms between the outputs (37 µV rms at
the input).

The wake-up time is taken at the worst phase of the tone. The cycles of the tone
run between the input's rising zero crossings. The cycle that holds the release
of settle misses its final peak-to-peak by more than 5 % when the output's first
peak of that cycle comes just before the release, because the output is held
until then, and wake-up then ends with that cycle, up to one period after the
release. At other phases the release cycle keeps both output peaks and wake-up
ends earlier. The wake and wake_cm_step benches therefore place the tone
themselves. A short transient finds the release, the output's phase at 5 kHz
comes from an AC analysis of the settled circuit, and the tone's phase at the
enable edge is set so that the release falls 20° of the tone after that output
peak. The full transient then runs with that phase. The bench fails its figure
when the release moves between the two transients or when the cycle that holds
it stays within 5 %. The 20° keeps clear of the 5 % boundary, which lies 10° to
16° after the peak for a first-order loop with its edge at 10 to 20 kHz.

The table gives the figures of ``signoff sim signoff/gaivo.toml`` with the
extracted core and the sequencer RTL, count 6, high range.

============ ========== ============ ============= ==============
Corner       Release    Tone phase   wake          wake_cm_step
============ ========== ============ ============= ==============
tt_27C_1v80  112.54 µs  286.75°      240.69 µs     240.69 µs
ss_0C_1v62   112.54 µs  287.41°      240.33 µs     240.33 µs
ff_70C_1v98  112.54 µs  286.71°      240.71 µs     240.71 µs
============ ========== ============ ============= ==============

``make wake-phases`` checks the placement at tt_27C_1v80 against 36 phases 10°
apart (``runs/wake_phase.txt``, extracted core). The sweep reads 55.2 to
244.44 µs, and its worst is at 280°, 6.9° before the placed phase. The placed
phase reads 240.61 µs, 3.83 µs below that sample, because the 20° keeps it
further from the boundary. The sweep was recorded on the bias before its redraw
and not repeated since. The table above is the newer figure.

Supply changes and reference loss
---------------------------------

The gates of M2, M3 and M4 keep the bias-line levels of the last release on
their capacitors. When a supply change or a lost reference moves vb3 or vb4 away
from those levels, the gate-bias watch in ``gaivo_settle`` clears ``ready``, the
sequencer restarts, and fast-settle brings the gates to the new levels about
90 µs later in the high range (1.0 to 1.7 ms in the low range, whose steps are
16 cycles). The output is not valid during that time. The watch does not trip on
input common mode, which moves the gates but not the lines.

The own rows hold the 1 kHz gain 1 to 2 ms after each event, high range, in the
run named under Electrical characteristics.

================================================= ============= ==================
Event                                             Corners       Gain after it
================================================= ============= ==================
50 mV supply step down in 20 µs                   all three     25.91 to 25.92 dB
50 mV supply step up in 20 µs                     all three     25.91 dB
reference current cut for 1 ms, then restored     all three     25.91 to 25.92 dB
supply ramp from 1.98 to 1.62 V in 10 ms          tt            25.90 dB
================================================= ============= ==================

Each step runs between the corner's supply and 50 mV toward the middle of the
range. No row covers a supply step in the low range.

Setting count and switching range
---------------------------------

``count`` is a static strap. Each step is one clock cycle (10 µs) in the high
range and 16 cycles in the low range. With count 6, settle falls 90 µs after
``ready`` in the high range and 990 µs after it in the low range. A count below
4 holds settle for four steps, because the bias lines need four steps at their
normal current after boost falls, so counts 0 to 4 wake up alike. The wake-up
limit is met at the two counts that the rows simulate: 240.7 µs at count 6 (row
wake) and 220.7 µs at count 0 (row wake_count0), both worst at ff_70C_1v98
(extracted core, CI run of b0db8b4). Each step above 6 moves the release, and
with it the end of the wake-up, 10 µs later in the high range; by that
arithmetic count 11 ends near 291 µs and count 12 passes 300 µs. Counts above 6
are not simulated.

``range`` may change while the front end runs. The sequencer restarts
fast-settle on every change, so the output is held for the new count before it
is valid in the new band.

=================== ========================== ====================================
Event               settle                     boost
=================== ========================== ====================================
``ready`` rises     falls on edge 3 +          falls on edge 3 + S·(count − 4), or
                    S·max(count, 4)            on edge 3 when count < 4
``range`` changes   rises on edge 3, falls on  rises on edge 3, falls on edge
                    edge 4 + S·max(count, 4)   4 + S·(count − 4), or on edge 4
                                               when count < 4
``ready`` falls     rises at once              rises at once
=================== ========================== ====================================

Edge 1 is the first rising clock edge after the event, and S is 1 in the high
range and 16 in the low range.

Layout
------

The core is drawn from the PDK's device generators. The capacitor network, the
settle switches with the gate-bias watch, and the sequencer are not drawn, so
their areas in the table are estimates, and so is the total. The drawn areas are
the ``area_um2`` figures of the blocks' own sign-off runs.

============ ================================ ==================== ==========
Block        Size                             Area                 Source
============ ================================ ==================== ==========
gaivo_ota    54.4 µm × 109.9 µm               5981 µm²             drawn
gaivo_bias   166.2 µm × 120.7 µm              20064 µm²            drawn
gaivo_cmfb   35.7 µm × 22.2 µm                792 µm²              drawn
gaivo_capnet                                  about 27000 µm²      estimate
gaivo_settle                                  about 7400 µm²       estimate
gaivo_seq    60 µm × 60 µm                    3600 µm²             flow die
Total                                         about 65000 µm²      estimate
============ ================================ ==================== ==========

The capacitor network holds 172 MIM units (20746 µm² of plate), estimated at a
1.3 µm spacing and 10 % for wiring. The settle block is estimated from its five
20 µm by 20 µm decoupling gates at 1.3 times their diffusion, its 116 small
devices at the device density of the drawn bias block (16 %), and its two MIM
capacitors beside them. The sequencer's area is the die of the stock flow run,
which holds 988 µm² of cells.

.. image:: gaivo_ota_layout.png

.. image:: gaivo_bias_layout.png
