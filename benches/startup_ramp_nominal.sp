* Bandgap start-up from a 10 ms supply ramp, die as drawn
.include ../spice/bandgap.sp
.include include/bandgap_alone.sp
.param vdd=1.8
.param ramp=10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reference: the same die forced into its working state, taken as in startup_ramp.sp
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
        break
      end
    end
  end
end

* power up from nothing; the tap 2 ms after the ramp is judged in the post script
save vdd ready xdut.xloop.t16
tran 2u 12m
echo "ramp_ms = 10"
echo "skew_sigma = 0"
let ramp_end_v = v(xdut.xloop.t16)[length(time) - 1]
print ramp_end_v
wrdata ramp_10ms_skew_0.txt v(vdd) v(ready)
.endc
.end
