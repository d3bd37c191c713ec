* Start-up after a 10 us supply ramp
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* restart stimulus: 50 uA into the gate line for 5 us stops the running core, open otherwise
* It starts at 305 us, after the last sample of the skewed ramps, which end at 300 us; the start is
* echoed for the post script, which reads the turn-on time before it.
iforce vdd xdut.vbp dc 0 pwl(0 0 305u 0 305.1u 50u 310u 50u 310.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The die as drawn, then skewed both ways by three sigma of mirror and op-amp pair mismatch
* (0.95 mV on M1, 1.05 mV on the pair). Skew -1 pushes a core with both pnp off towards zero current.
let mirror_base = @m.xdut.xbg.xloop.xm1.msky130_fd_pr__pfet_01v8[delvto]
let pair_base = @m.xdut.xbg.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
foreach skew 0 -1 1
  let mirror_shift = mirror_base + $skew * 0.95e-3
  let pair_shift = pair_base - $skew * 1.05e-3
  set mirror_shift = "$&mirror_shift"
  set pair_shift = "$&pair_shift"

  * reference: the same die forced into its working state
  * The operating point can also settle in a half-kicked start-up or in the core's low state,
  * so it is tried from a few guesses and taken only with ready high and V_i near 0.5 V. A die
  * with no such point prints references of 0, which the post script counts as 100% errors.
  set found = 0
  foreach guess 0.8 0.7 0.9 0.6
    alterparam guess = $guess
    reset
    alter @m.xdut.xbg.xloop.xm1.msky130_fd_pr__pfet_01v8[delvto] = $mirror_shift
    alter @m.xdut.xbg.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $pair_shift
    op
    if v(xdut.ready) gt 0.9 * v(vdd)
      if v(vi) gt 0.3
        if v(vi) lt 0.7
          let vi_ref_v = v(vi)
          let vim_ref_v = v(vim)
          echo "vi_ref_v = $&vi_ref_v"
          echo "vim_ref_v = $&vim_ref_v"
          set vi_ref = "$&vi_ref_v"
          set found = 1
          break
        end
      end
    end
  end
  if $found = 0
    echo "vi_ref_v = 0"
    echo "vim_ref_v = 0"
    set vi_ref = 0
  end

  * power up from nothing, errors in the post script; the nominal die then restarts
  * No uic here: with uic ngspice takes the .nodeset values of include/tester.sp as the initial
  * state, so the ramp would start from a core already near its working point. The saves follow
  * the resets above, which clear them.
  save vi vim vdd xdut.vtap xdut.ready @m.xdut.xbg.xloop.xstart.xmsc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbg.xloop.xstart.xmst.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbg.xloop.xstart.xml.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbg.xloop.xstart.xmk.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbg.xloop.xstart.xmz.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbg.xloop.xstart.xmpl.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbg.xloop.xstart.xmin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbg.xloop.xstart.xmbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbg.xloop.xstart.xmon.msky130_fd_pr__nfet_01v8[id]
  if $skew = 0
    tran 1u 450u
    wrdata startup.txt v(vi) v(vim) v(vdd) v(xdut.ready)
  else
    tran 1u 300u
  end
  meas tran vi_60_v find v(vi) at=60u
  meas tran vi_300_v find v(vi) at=300u
  meas tran vim_60_v find v(vim) at=60u
  meas tran vim_300_v find v(vim) at=300u
  meas tran vi_peak_v max v(vi) from=10u to=300u
  meas tran vtap_peak_v max v(xdut.vtap) from=10u to=300u

  if $skew = 0
    * sum every branch that the start-up draws from vdd or the gate line, once released
    * Each branch is read at its off device. An on device in triode shows the solver's
    * microvolt residue as tenths of a nA.
    meas tran copy_leg find @m.xdut.xbg.xloop.xstart.xmsc.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran comparator_tail find @m.xdut.xbg.xloop.xstart.xmst.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran latch find @m.xdut.xbg.xloop.xstart.xml.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran kick find @m.xdut.xbg.xloop.xstart.xmk.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran detector find @m.xdut.xbg.xloop.xstart.xmz.msky130_fd_pr__pfet_01v8_lvt[id] at=300u
    meas tran gate_pull find @m.xdut.xbg.xloop.xstart.xmpl.msky130_fd_pr__nfet_01v8[id] at=300u
    meas tran kick_enable find @m.xdut.xbg.xloop.xstart.xmin.msky130_fd_pr__nfet_01v8_lvt[id] at=300u
    meas tran kick_buffer find @m.xdut.xbg.xloop.xstart.xmbp.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran ready_buffer find @m.xdut.xbg.xloop.xstart.xmon.msky130_fd_pr__nfet_01v8[id] at=300u
    let branches = abs(copy_leg) + abs(comparator_tail) + abs(latch) + abs(kick) + abs(detector) + abs(gate_pull)
    let logic = abs(kick_enable) + abs(kick_buffer) + abs(ready_buffer)
    let release_na = 1e9*(branches + logic)
    echo "startup_release_na = $&release_na"

    * restart from the zero-current state, 70 us and 140 us after the stimulus lets go
    * The stimulus leaves the gate line a junction drop above vdd, so the restart has further
    * to travel than a ramp and its early sample comes later than the ramp's 60 us.
    meas tran vi_restart_early_v find v(vi) at=380u
    meas tran vi_restart_late_v find v(vi) at=450u
    echo "restart_start_us = 305"
    echo "vi_restart_ref_v = $vi_ref"
  end
end
.endc
.end
