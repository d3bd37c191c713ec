* Bandgap start-up from slow supply ramps
.include ../spice/bandgap.sp
.include include/bandgap_alone.sp
.param vdd=1.8
.param ramp=1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The die as drawn, then with the op-amp's offset skewed by 4 sigma (1.28 mV on the pair) each
* way. Skew 4 drives a core with both pnp off towards zero current.
let pair_base = @m.xdut.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set pair_base = "$&pair_base"
foreach ms 1 10
  let ramp_s = $ms * 1e-3
  alterparam ramp = $&ramp_s
  let stop = ramp_s + 2e-3
  let step = stop / 6000
  set stop = "$&stop"
  set step = "$&step"
  foreach skew -4 0 4
    let pair = $pair_base + $skew * 0.32e-3
    set pair = "$&pair"

    * reference: the same die forced into its working state
    * The operating point can also settle in a half-kicked start-up or in the core's low state,
    * so each is tried from a few guesses and taken only with the start-up released and the tap
    * near 0.5 V. A die with no such point prints a reference of 0, which the post script counts
    * as a 100% error.
    set found = 0
    foreach guess 0.8 0.7 0.9 0.6
      alterparam guess = $guess
      reset
      alter @m.xdut.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $pair
      op
      let tap = v(xdut.xloop.t16)
      if v(ready) gt 0.9 * v(vdd)
        if tap gt 0.3
          if tap lt 0.7
            let ramp_ref_v = tap
            print ramp_ref_v
            set found = 1
            break
          end
        end
      end
    end
    if $found = 0
      echo "ramp_ref_v = 0"
    end

    * power up from nothing; the tap 2 ms after the ramp is judged in the post script
    * A step of 5 us let the latch ring at the release on a 10 ms ramp, so the step is 2 us.
    save vdd ready xdut.xloop.t16
    tran $step $stop
    echo "ramp_ms = $ms"
    echo "skew_sigma = $skew"
    let ramp_end_v = v(xdut.xloop.t16)[length(time) - 1]
    print ramp_end_v
    wrdata ramp_{$ms}ms_skew_{$skew}.txt v(vdd) v(ready)
  end
end
.endc
.end
