* Self-test of a trimmed die, of dies shifted by 7 codes and of overloaded outputs
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
.param rst_release=1 start_on=1 clk_on=1 vi_pull=1e12 vim_pull=1e12
vsupply vdd 0 {vdd}

* The XSPICE bridges need no tighter timestep control than the analog part. Gear integration
* keeps trapezoidal ringing from flipping a held latch at the longer steps that this allows.
.option xtrtol=7 method=gear

* overload of one output at a time, open unless a case sets it
rpull_vi vi 0 {vi_pull}
rpull_vim vim 0 {vim_pull}

.include include/trim_search.sp

.control
set num_threads=1

* Keep the loop's vectors in the constant plot, so that every transient sees them.
setplot const
let trimmed = code
let shift_in_range = 1
if trimmed + 7 gt 31
  let shift_in_range = 0
end
if trimmed - 7 lt 0
  let shift_in_range = 0
end
echo "shift_in_range = $&shift_in_range"

* five self-tests: trimmed, 7 codes up, 7 codes down, V_i pulled low, V_im pulled low
let unshifted_pass = 0
let high_flagged = 0
let low_flags = 0
let case = 0
while case lt 5
  let trial = trimmed
  let pull_vi = 1e12
  let pull_vim = 1e12
  if case = 1
    let trial = trimmed + 7
  end
  if case = 2
    let trial = trimmed - 7
  end
  if case = 3
    let pull_vi = 10k
  end
  if case = 4
    let pull_vim = 10k
  end
  if trial gt 31
    let trial = 31
  end
  if trial lt 0
    let trial = 0
  end
  alterparam trim_code = $&trial
  alterparam vi_pull = $&pull_vi
  alterparam vim_pull = $&pull_vim
  reset
  * the trimmed die runs on past the end of the self-test
  if case = 0
    tran 0.2u 60u
  else
    tran 0.2u 54u
  end
  meas tran pass_at_end find v(st_pass) at=53u
  meas tran done_at_end find v(st_done) at=53u
  meas tran vi_sampled find v(vi) at=25u
  * disturbance around the second sampled decision of the V_i phase, at 25 us
  meas tran pad_pp pp v(test_pad) from=24.95u to=25.45u
  meas tran hi_pp pp v(vth_hi) from=24.95u to=25.45u
  meas tran lo_pp pp v(vth_lo) from=24.95u to=25.45u
  let finished = done_at_end gt 0.8
  let failed = finished * (pass_at_end lt 0.8)
  if case = 0
    let unshifted_pass = finished * (pass_at_end gt 0.8)
  end

  * V_i of the trimmed die at each decision and after the self-test
  * A decision starts at each rising edge of the gated comparator clock, four in each phase.
  if case = 0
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
    echo "vi_before_v = $&vi_before_v"
    echo "vi_sample_shift_mv = $&vi_sample_shift_mv"
    echo "vi_after_shift_mv = $&vi_after_shift_mv"
  end
  if case = 1
    let high_flagged = failed * shift_in_range
  end
  if case gt 1
    let low_flags = low_flags + failed
  end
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

* verdicts: a case counts only if its self-test finished, and all three low cases must be flagged
let low_flagged = (low_flags gt 2.5) * shift_in_range
echo "unshifted_pass = $&unshifted_pass"
echo "high_flagged = $&high_flagged"
echo "low_flagged = $&low_flagged"
.endc
.end
