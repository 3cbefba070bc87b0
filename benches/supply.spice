* GAIVO testbench supply and reference

* The reference mirror's input branch has a supply of its own, so that the IP's
* supply current holds only the reference it takes, but that supply follows vdd
* as an on-chip reference generator on vdd would. A quiet gate supply under a
* rippling vdd would move the 50 nA by about 3 % per millivolt of ripple.
vdd vdd 0 {vdd}
Ebench vbench 0 vdd 0 1
Xreference vdd vbench ibias bench_reference
