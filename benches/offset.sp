* V_im against V_i at code 16, before any trim
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 {vdd}

* working state
* A die whose op-amp offset has the adverse sign also has a low DC state with ready high (the
* start-up has let go); one tt mismatch sample solved there, V_i 0.20 V. The solver can also stop
* at a start-up latch half way (one ss_cold sample, ready low, V_i 0.530 V), an unstable point.
* The start-up keeps the die out of both on power-up (startup_mismatch), so the operating point is
* tried from a few guesses, with the start-up let go (tester.sp), and taken with ready high and V_i near 0.5 V; offset_vi_mismatch holds
* every sample there.
.param guess=0.7
.nodeset v(xdut.xbg.xloop.a)={guess} v(xdut.xbg.xloop.b)={guess} v(xdut.xbg.xloop.ta)={guess/2}
+ v(xdut.xbg.xloop.tb)={guess/2}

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
