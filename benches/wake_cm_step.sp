wake_cm_step: enable to a settled 5 kHz tone with a 100 mV common-mode step during fast-settle, high range
.include cells/gaivo_ota.spice
.include cells/gaivo_bias.spice
.include cells/gaivo_cmfb.spice
.include cells/gaivo_capnet.spice
.include cells/gaivo_settle.spice
.include cells/gaivo_top.spice
.include rtl/gaivo_seq.spice
.include benches/fixture.spice
.include benches/supply.spice
.param count_value=6
.param enable_time=20u
.param tone_phase=-1
.param step_time={enable_time + 60u}
* clock stops at 300 us, settle falls near 130 us
.param clock_delay=0
.param clock_pulses=30
.include benches/sequencer.spice
.include benches/settled.spice

* stepped common mode for the settled copy
* The settled copy takes its common mode from node c, so c holds the level after the step.
vcommon c 0 {vdd/2 + 0.1}

* 1 mVpp 5 kHz tone from the enable edge
* A negative tone_phase lets the control section place the tone; 0 to 360 fixes
* its phase in degrees at the enable edge.
vdiff d 0 dc 0 sin(0 0.5m 5k {enable_time} 0 {tone_phase})

* 100 mV common-mode step 60 us after enable, 50 ns edge
vstep c_step 0 dc {vdd/2} pulse({vdd/2} {vdd/2 + 0.1} {step_time} 50n 50n 1 2)
Xelectrodes d c_step inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 pulse(0 {vdd} {enable_time} 50n 50n 1 2)
Ren en_src en 10k
vrange range_src 0 {vdd}
Rrange range_src range 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_final = (v(outp_settled) + v(outn_settled)) / 2
print cm_final > final.txt
ac lin 1 5k 5k
let pp_final = 1m * mag(v(outp_settled) - v(outn_settled))
print pp_final >> final.txt
let output_phase = 180 / pi * ph(v(outp_settled) - v(outn_settled))
print output_phase >> final.txt
save v(d) v(c_step) v(outp) v(outn) v(settle) v(boost) v(ready)

* place the tone at its worst phase
* The cycle that holds the release of settle misses, and ends the amplitude time up to
* a period after the release, when the output's first peak of that input cycle falls
* just before the release. A short run finds the release, and the tone is shifted so
* that the release comes 20 degrees after that peak. A first-order loop with its edge
* at 10 to 20 kHz misses by 5 % from 10 to 16 degrees on, and post_wake.py fails the
* figure when the cycle does not miss.
let tone = @vdiff[sin]
let tone_placed = 0
if tone[5] < 0
  let probe_stop = tone[3] + 200u
  tran 0.5u $&probe_stop 0 0.5u
  let half_supply = @vdd[dc] / 2
  meas tran probe_release when v(settle)=$&half_supply fall=last
  let tone = @vdiff[sin]
  let first_peak = (90 - ac1.output_phase) - 180 * floor((90 - ac1.output_phase) / 180)
  let turns = (first_peak + 20) / 360 - 5k * (probe_release - tone[3])
  let tone[5] = 360 * (turns - floor(turns))
  alter @vdiff[sin] = tone
  let tone_placed = 1
  print probe_release >> final.txt
end
let tone_phase = tone[5]
print tone_phase >> final.txt
print tone_placed >> final.txt

* The record holds the three settled cycles that the measure needs after a
* wake-up of up to 380 us.
tran 0.5u 1m 0 0.5u
let vin = v(d)
wrdata wake.txt vin v(outp) v(outn) v(settle) v(ready) v(c_step)
.endc
.end
