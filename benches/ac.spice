* GAIVO AC testbench body, range set by range_level

* differential source through the electrodes
vdiff d 0 dc 0 ac 1
vcommon c 0 {vdd/2}
Xelectrodes d c inp inn bench_electrodes

* logic pins through 10 kOhm
ven en_src 0 {vdd}
Ren en_src en 10k
vrange range_src 0 {range_level}
Rrange range_src range 10k
vsettle settle_src 0 0
Rsettle settle_src settle 10k
vboost boost_src 0 0
Rboost boost_src boost 10k

Xdut vdd 0 inp inn outp outn ibias en range settle boost ready vddl outp outn vcmc vcmc vrep vrep gaivo_top
Xload outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "v_out_cm = $&v(outp)"
echo "v_mid = $&v(xdut.xota.vmid)"
echo "v_replica_mid = $&v(xdut.xbias.rmid)"
echo "v_bottom = $&v(xdut.xota.tail)"
echo "v_bottom_drain = $&v(xdut.xota.nbp)"
echo "v_top = $&v(xdut.xota.top)"
echo "v_top_drain = $&v(xdut.xota.ntp)"
echo "v_b2 = $&v(vrep)"
echo "v_b3 = $&v(xdut.vb3)"
echo "v_b4 = $&v(xdut.vb4)"
echo "v_ibias = $&v(ibias)"
ac dec 20 0.01 1meg
let transfer = v(outp) - v(outn)
let input_current = (v(xelectrodes.sp) - v(inp)) / 10k
let input_voltage = v(inp)
wrdata ac.txt transfer input_current input_voltage
.endc
