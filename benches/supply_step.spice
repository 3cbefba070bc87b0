* GAIVO supply step while running, 20 us edges at 0.4 ms
* The including deck sets step_down (1 down, 0 up) and quiet_reference (1 holds
* the reference mirror's gate supply at the starting level, 0 lets it follow vdd).

* step between the corner's supply and 50 mV toward the middle of the range
.param vother={vdd < 1.8 ? vdd + 0.05 : vdd - 0.05}
.param vfrom={step_down ? max(vdd, vother) : min(vdd, vother)}
.param vto={step_down ? min(vdd, vother) : max(vdd, vother)}
vdd vdd 0 pwl(0 {vfrom} 0.4m {vfrom} 0.42m {vto})
vbench_hold vbench_level 0 {quiet_reference * vfrom}
Ebench vbench vbench_level vdd 0 {1 - quiet_reference}
Xreference vdd vbench ibias bench_reference
* clock stops at 1 ms, the restart after the step releases settle near 0.55 ms
.param clock_delay=0
.param clock_pulses=100
.include benches/running.spice
