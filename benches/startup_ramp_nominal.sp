* Bandgap start-up from a 10 us and a 10 ms supply ramp, die as drawn (mismatch runs)
.include ../spice/bandgap.sp
.include include/bandgap_alone.sp
.param vdd=1.8
.param ramp=10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reference: the same die forced into its working state, taken as in startup_ramp.sp
* Each ramp then powers the die up from nothing, and the tap 2 ms after the ramp is judged in the
* post script. The 10 us ramp is the startup bench's; a die whose start-up never lets go shows no
* edge on ready.
foreach ms 0.01 10
  let ramp_s = $ms * 1e-3
  alterparam ramp = $&ramp_s
  let stop = ramp_s + 2e-3
  let step = stop / 6000
  set stop = "$&stop"
  set step = "$&step"
  set found = 0
  foreach guess 0.8 0.7 0.9 0.6
    alterparam guess = $guess
    reset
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
  save vdd ready xdut.xloop.t16
  tran $step $stop
  echo "ramp_ms = $ms"
  echo "skew_sigma = 0"
  let ramp_end_v = v(xdut.xloop.t16)[length(time) - 1]
  print ramp_end_v
  wrdata ramp_{$ms}ms_skew_0.txt v(vdd) v(ready)
end
.endc
.end
