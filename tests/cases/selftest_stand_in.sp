* Stand-in for the whole circuit under the self-test cases
.param trim_code=16 dip_early=0.2m dip_late=0.1m after_shift=0.1m
.param code_volts = {0.5 + (trim_code - 16) * 2m}
vsupply vdd 0 1.8

* outputs at 2 mV a code, through 1 kOhm so that a pull loads them
* V_i dips at the second and the seventh decision and moves once the self-test is over.
bvi vi_drive 0 v = {code_volts} - {dip_early} * (u(time - 24.9u) - u(time - 25.1u))
+ - {dip_late} * (u(time - 46.9u) - u(time - 47.1u)) + {after_shift} * u(time - 55u)
bvim vim_drive 0 v = {code_volts}
rvi vi_drive vi 1k
rvim vim_drive vim 1k

* pad with a 50 uV kick at the second decision, quiet thresholds
vpad test_pad 0 pwl(0 0 25.1u 0 25.105u 50u 25.2u 50u 25.205u 0)
vth_hi vth_hi 0 0.5075
vth_lo vth_lo 0 0.4925

* sequencer: start at 4 us, done at 48.1 us unless the code is 30 or more
* The window is the tester's: both outputs within 7.5 mV of 0.5 V pass.
vstart st_start 0 pwl(0 0 4u 0 4.005u 1.8)
bdone st_done 0 v = 1.8 * u(time - 48.1u) * u(29.5 - {trim_code})
bpass st_pass 0 v = v(st_done) * u(7.5m - abs(v(vi) - 0.5)) * u(7.5m - abs(v(vim) - 0.5))

* gated comparator clock, four decisions in each phase, and the enable
.subckt stand_in vdd
vgate_vi cmp_clk gate_mid pulse(0 1.8 24u 5n 5n 495n 1u 4)
vgate_vim gate_mid 0 pulse(0 1.8 45u 5n 5n 495n 1u 4)
ven en 0 pwl(0 0 7u 0 7.005u 1.8 48.1u 1.8 48.105u 0)
.ends
xdut vdd stand_in

.control
setplot const
let code = 16

* cases: trimmed, 7 up, 7 down, each output pulled, and a code that never finishes
compose case_shift values 0 7 (-7) 0 0 15
compose case_vi_pull values 1e12 1e12 1e12 10e3 1e12 1e12
compose case_vim_pull values 1e12 1e12 1e12 1e12 10e3 1e12
compose case_watch values 1 0 0 0 0 0
.endc

.include ../../benches/include/selftest_cases.sp

.control
* report each case's verdicts
let index = 0
while index lt length(case_passed)
  let passed = case_passed[index]
  let failed = case_failed[index]
  echo "passed = $&passed"
  echo "failed = $&failed"
  let index = index + 1
end
.endc
.end
