* Self-test of a trimmed die and of dies shifted by 7 codes
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 {vdd}

.include include/trim_search.sp

.control
set num_threads=1
setplot const

* check that both shifted codes exist
let shift_in_range = 1
if code + 7 gt 31
  let shift_in_range = 0
end
if code - 7 lt 0
  let shift_in_range = 0
end
echo "shift_in_range = $&shift_in_range"

* three self-tests: trimmed, 7 codes up, 7 codes down
compose case_shift values 0 7 (-7)
compose case_vi_pull values 1e12 1e12 1e12
compose case_vim_pull values 1e12 1e12 1e12
compose case_watch values 1 0 0
.endc

.include include/selftest_cases.sp

.control
* verdicts
let unshifted_pass = case_passed[0]
let high_flagged = case_failed[1] * shift_in_range
let low_flagged = case_failed[2] * shift_in_range
echo "unshifted_pass = $&unshifted_pass"
echo "high_flagged = $&high_flagged"
echo "low_flagged = $&low_flagged"
.endc
.end
