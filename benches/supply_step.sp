* Supply steps across the range
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8 edge=10u hold=60u settle=20u
.param vdd_low=1.62 vdd_high=1.98

* step down to the low end and back, then up to the high end and back
* At either end of the range one of the two excursions is flat, so every corner steps to the
* other end and back, and the typical supply steps to both ends in turn.
.param down={min(vdd, vdd_low)} up={max(vdd, vdd_high)}
.param t1={settle} t2={t1+edge+hold} t3={t2+edge+hold} t4={t3+edge+hold}
vsupply vdd 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {down} {t2} {down} {t2+edge} {vdd}
+ {t3} {vdd} {t3+edge} {up} {t4} {up} {t4+edge} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vi vim vdd xdut.xbg.xloop.a

* run 10 us edges from the operating point, then 1 us edges
* Core node a is written beside the outputs, so that the post script checks the core's state in
* the same transient, at the settled sample.
tran 0.1u 300u 0 0.25u
wrdata step_10us.txt v(vi) v(vim) v(vdd) v(xdut.xbg.xloop.a)
alterparam edge = 1u
reset
tran 0.1u 264u 0 0.25u
wrdata step_1us.txt v(vi) v(vim) v(vdd) v(xdut.xbg.xloop.a)
.endc
.end
