model settled finals: output common mode and 5 kHz amplitude of the settled circuit, high range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/gaivo_top.spice
.include @ROOT@/rtl/gaivo_seq.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/supply.spice
.include @ROOT@/benches/settled.spice

* common-mode source and range pin as the wake-up deck drives them
vcommon c 0 {vdd/2}
vrange range_src 0 {vdd}
Rrange range_src range 10k

.control
set num_threads=1
echo "settled_finals: operating point and 5 kHz response"
op
let cm_final = (v(outp_settled) + v(outn_settled)) / 2
print cm_final > final.txt
ac lin 1 5k 5k
let amplitude_final = 0.5m * mag(v(outp_settled) - v(outn_settled))
print amplitude_final >> final.txt
.endc
.end
