* Bandgap start-up from a supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bandgap.sp
.include ../include/bandgap_alone.sp
.param vdd=1.8
.param ramp=10u

.control
set num_threads=1
* ramp the die as drawn, then skewed both ways by three sigma of mirror and pair
* mismatch; skew -1 pushes a core with both pnp off towards zero current
let base_mirror = @m.xdut.xloop.xm1.msky130_fd_pr__pfet_01v8[delvto]
let base_pair = @m.xdut.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set base_mirror = "$&base_mirror"
set base_pair = "$&base_pair"
set worst_skew = 0
foreach skew 0 -1 1
  let mirror = $base_mirror + $skew*0.95e-3
  let pair = $base_pair - $skew*1.05e-3
  set mirror = "$&mirror"
  set pair = "$&pair"

  * force the same die into its working state for the reference, as in startup_ramp.sp
  set vref = 0
  foreach guess 0.8 0.7 0.9 0.6
    alterparam guess = $guess
    reset
    alter @m.xdut.xloop.xm1.msky130_fd_pr__pfet_01v8[delvto] = $mirror
    alter @m.xdut.xloop.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $pair
    op
    let tap = v(xdut.xloop.t16)
    if v(ready) gt 0.9 * v(vdd)
      if tap gt 0.3
        if tap lt 0.7
          set vref = "$&tap"
          break
        end
      end
    end
  end

  * save after the resets above, which clear the list
  save xdut.xloop.t16 @m.xdut.xloop.xstart.xmsc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xstart.xmst.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xloop.xstart.xml.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xstart.xmk.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xloop.xstart.xmz.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xloop.xstart.xmpl.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xloop.xstart.xmin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xloop.xstart.xmbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xloop.xstart.xmon.msky130_fd_pr__nfet_01v8[id]
  tran 50n 300u
  meas tran v60 find v(xdut.xloop.t16) at=60u
  meas tran v300 find v(xdut.xloop.t16) at=300u
  let err60 = 100*abs(v60/$vref - 1)
  let err300 = 100*abs(v300/$vref - 1)
  let err = err60*(err60 ge err300) + err300*(err300 gt err60)
  echo "skew $skew: vref $vref V, 60 us $&err60 %, 300 us $&err300 %"
  if $skew = 0
    echo "error_60us_pct = $&err60"
    echo "error_300us_pct = $&err300"

    * start-up current left after release, each branch read at its off device
    meas tran copy_leg find @m.xdut.xloop.xstart.xmsc.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran comparator_tail find @m.xdut.xloop.xstart.xmst.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran latch find @m.xdut.xloop.xstart.xml.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran kick find @m.xdut.xloop.xstart.xmk.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran detector find @m.xdut.xloop.xstart.xmz.msky130_fd_pr__pfet_01v8_lvt[id] at=300u
    meas tran gate_pull find @m.xdut.xloop.xstart.xmpl.msky130_fd_pr__nfet_01v8[id] at=300u
    meas tran kick_enable find @m.xdut.xloop.xstart.xmin.msky130_fd_pr__nfet_01v8_lvt[id] at=300u
    meas tran kick_buffer find @m.xdut.xloop.xstart.xmbp.msky130_fd_pr__pfet_01v8[id] at=300u
    meas tran ready_buffer find @m.xdut.xloop.xstart.xmon.msky130_fd_pr__nfet_01v8[id] at=300u
    let branches = abs(copy_leg) + abs(comparator_tail) + abs(latch) + abs(kick) + abs(detector) + abs(gate_pull)
    let logic = abs(kick_enable) + abs(kick_buffer) + abs(ready_buffer)
    let istart = 1e9*(branches + logic)
    echo "startup_na = $&istart"
  else
    if err gt $worst_skew
      set worst_skew = "$&err"
    end
  end
end
echo "skewed_worst_pct = $worst_skew"
.endc
.end
