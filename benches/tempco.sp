* Temperature coefficient of the trimmed V_i
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 {vdd}
.include include/trim_search.sp

* DC accuracy
* At the default reltol of 1e-3 a point may stop 0.5 mV from its solution, and the next point of
* a temperature sweep then started from there and fell into the start-up latch's balanced point
* (bandgap alone, tt, -40 C). 1e-5 gives a smooth curve.
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the trimmed die, box method in the post script
dc temp -40 85 5
wrdata tempco.txt v(vi)
let vi_min_v = minimum(v(vi))
let vi_max_v = maximum(v(vi))
echo "vi_min_v = $&vi_min_v"
echo "vi_max_v = $&vi_max_v"
.endc
.end
