* V_im against V_i at code 16, before any trim
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 {vdd}

* working state
* One tt mismatch sample solved in the core's low state (V_i 0.20 V) and one ss_cold sample with
* the start-up's latch half way (V_i 0.530 V). The operating point is tried from a few guesses of
* the working state (include/tester.sp) and taken with ready high and V_i near 0.5 V, and
* offset_vi_mismatch and offset_ready_mismatch hold every sample there.
.control
set num_threads=1
foreach guess 0.7 0.8 0.6 0.9
  alterparam guess = $guess
  reset
  op
  if v(xdut.ready) gt 0.9 * v(vdd)
    if v(vi) gt 0.3
      if v(vi) lt 0.7
        break
      end
    end
  end
end
let vim_vi_mv = abs(v(vim) - v(vi)) * 1000
let vi_v = v(vi)
let vim_v = v(vim)
let core_a_v = v(xdut.xbg.xloop.a)
let idd_ua = -i(vsupply) * 1e6
let ready_v = v(xdut.ready)
echo "vim_vi_mv = $&vim_vi_mv"
echo "vi_v = $&vi_v"
echo "vim_v = $&vim_v"
echo "core_a_v = $&core_a_v"
echo "idd_ua = $&idd_ua"
echo "ready_v = $&ready_v"
.endc
.end
