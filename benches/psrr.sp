* Supply rejection of V_i with both outputs loaded
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* state check before the small-signal run
op
let core_a_v = v(xdut.xbg.xloop.a)
let idd_ua = -i(vsupply) * 1e6
echo "core_a_v = $&core_a_v"
echo "idd_ua = $&idd_ua"

* sweep V_i and the tap, which tells the bandgap's share from the buffers'
ac dec 20 1 10meg
wrdata psrr.txt mag(v(vi)) mag(v(vdd)) mag(v(xdut.vtap))
.endc
.end
