* Self-test of a trimmed die with one output overloaded
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 {vdd}

.include include/trim_search.sp

.control
set num_threads=1
setplot const

* two self-tests: V_i pulled low by 10 kOhm, then V_im
compose case_shift values 0 0
compose case_vi_pull values 10e3 1e12
compose case_vim_pull values 1e12 10e3
compose case_watch values 0 0
.endc

.include include/selftest_cases.sp

.control
* verdict: both overloads flagged
let flagged = case_failed[0] * case_failed[1]
echo "flagged = $&flagged"
.endc
.end
