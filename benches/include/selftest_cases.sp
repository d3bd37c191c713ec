* Whole-circuit self-test cases
* Include after the trim search and after a .control block that composes, one entry a case:
* case_shift (trim codes from the trimmed die), case_vi_pull and case_vim_pull (ohms from the
* output to ground) and case_watch (1 follows V_i of that case through the self-test).
* Leaves case_passed and case_failed, which count a case only if its self-test finished.
.param rst_release=1 start_on=1 clk_on=1 vi_pull=1e12 vim_pull=1e12

* The XSPICE bridges need no tighter timestep control than the analog part. Gear integration
* keeps trapezoidal ringing from flipping a held latch at the longer steps that this allows.
* chgtol is 1e-14: at 1e-13 the held V_im flags flipped in the first step after a clock edge at
* ff_hot, with no decision, and the good die failed, once the op-amp and start-up had changed.
* 1e-14 costs about a fifth more CPU (102 s for selftest at ff_hot).
.option xtrtol=7 method=gear chgtol=1e-14

* overload of one output at a time, open unless a case sets it
rpull_vi vi 0 {vi_pull}
rpull_vim vim 0 {vim_pull}

* nodes that the trim search and the measures read
.save v(vdd) v(vi) v(vim) v(test_pad) v(vth_hi) v(vth_lo) v(st_start) v(st_done) v(st_pass)
.save v(xdut.cmp_clk) v(xdut.en)

.control
* Keep the loop's vectors in the constant plot, so that every transient sees them.
setplot const
let trimmed = code
let case_count = length(case_shift)

* Stop on a missing list or on lists of unequal length, because ngspice reads past the end of a
* vector silently and takes a condition that it cannot evaluate as false.
let lists_agree = 0
let lists_agree = (length(case_vi_pull) eq case_count) * (length(case_vim_pull) eq case_count) * (length(case_watch) eq case_count)
if lists_agree = 0
  echo "Error: the case lists are missing or differ in length"
  quit 1
end
let case_passed = vector(case_count) * 0
let case_failed = vector(case_count) * 0
let case = 0
while case lt case_count
  let trial = trimmed + case_shift[case]
  if trial gt 31
    let trial = 31
  end
  if trial lt 0
    let trial = 0
  end
  let pull_vi = case_vi_pull[case]
  let pull_vim = case_vim_pull[case]
  let watch = case_watch[case]
  alterparam trim_code = $&trial
  alterparam vi_pull = $&pull_vi
  alterparam vim_pull = $&pull_vim
  reset

  * The self-test ends at about 48.1 us, and a followed die runs on for V_i after it.
  if watch
    tran 0.2u 60u
  else
    tran 0.2u 50.5u
  end
  meas tran pass_at_end find v(st_pass) at=50u
  meas tran done_at_end find v(st_done) at=50u
  meas tran vi_sampled find v(vi) at=25u

  * disturbance around the second sampled decision of the V_i phase, at 25 us
  meas tran pad_pp pp v(test_pad) from=24.95u to=25.45u
  meas tran hi_pp pp v(vth_hi) from=24.95u to=25.45u
  meas tran lo_pp pp v(vth_lo) from=24.95u to=25.45u
  let finished = done_at_end gt 0.8
  let case_passed[case] = finished * (pass_at_end gt 0.8)
  let case_failed[case] = finished * (pass_at_end lt 0.8)

  * V_i at each decision and after the self-test
  * A decision starts at each rising edge of the gated comparator clock, four in each phase.
  if watch
    let half = v(vdd)[0] / 2
    meas tran start_at when v(st_start)=$&half rise=1
    let before_at = start_at - 20n
    meas tran vi_before find v(vi) at=$&before_at
    let vi_before_v = vi_before
    let vi_sample_shift_mv = 0
    let edge = 1
    while edge le 8
      meas tran vi_at_edge find v(vi) when v(xdut.cmp_clk)=$&half rise=$&edge
      let edge_shift_mv = abs(vi_at_edge - vi_before) * 1000
      if edge_shift_mv gt vi_sample_shift_mv
        let vi_sample_shift_mv = edge_shift_mv
      end
      let edge = edge + 1
    end
    meas tran en_off when v(xdut.en)=$&half fall=1
    let after_at = en_off + 10u
    meas tran vi_after find v(vi) at=$&after_at
    let vi_after_shift_mv = abs(vi_after - vi_before) * 1000
    set wr_singlescale
    set wr_vecnames
    wrdata cmp_clk.txt v(xdut.cmp_clk) v(vdd)
    echo "vi_before_v = $&vi_before_v"
    echo "vi_sample_shift_mv = $&vi_sample_shift_mv"
    echo "vi_after_shift_mv = $&vi_after_shift_mv"
  end

  * case report
  let pad_disturbance_mv = pad_pp * 1000
  let vth_hi_disturbance_mv = hi_pp * 1000
  let vth_lo_disturbance_mv = lo_pp * 1000
  echo "case = $&case"
  echo "case_code = $&trial"
  echo "vi_sampled_v = $&vi_sampled"
  echo "pad_disturbance_mv = $&pad_disturbance_mv"
  echo "vth_hi_disturbance_mv = $&vth_hi_disturbance_mv"
  echo "vth_lo_disturbance_mv = $&vth_lo_disturbance_mv"
  let case = case + 1
end
.endc
