* Bandgap start-up from a 10 ms supply ramp, die as drawn
.include ../spice/bandgap.sp
.include include/bandgap_alone.sp
.param vdd=1.8
.param ramp=10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd ready xdut.xloop.t16

* reference: the same die forced into its working state
op
let ramp_ref_v = v(xdut.xloop.t16)
print ramp_ref_v

* power up from nothing; the tap 2 ms after the ramp is judged in the post script
tran 5u 12m
echo "ramp_ms = 10"
echo "skew_sigma = 0"
let ramp_end_v = v(xdut.xloop.t16)[length(time) - 1]
print ramp_end_v
wrdata ramp_10ms_skew_0.txt v(vdd) v(ready)
.endc
.end
