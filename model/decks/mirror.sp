* Bandgap with its loop open and the gate line servoed
.include @HEADER@
.include @CELLS@
.include @PARENTS@

vsupply vdd 0 {vdd}

* code 16 on the trim pins
xloop vdd 0 0 0 0 0 vdd vtap vbp amp ready bandgap_loop

* The servo moves the gate line until the tap reads the model's V(t16) at each temperature, so
* the mirror carries the branch current whatever state the open loop would take. Each target
* is 1 A into a resistor whose temperature coefficients follow it, because a behavioural
* source of temper stops the first operating point from converging. A servo gain of 1000 also
* stalled it on some mismatch samples, so the gain is 100 and the tap may miss by a few mV,
* which moves the current by under 1% and the leg ratios by far less.
@TAP@
vcentre centre 0 dc {vdd - 1.2}
eservo vbp centre vtap ref 100

* the model's working state at the first point of the sweep
@NODESET@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vtap ref vbp @m.xloop.xm1.msky130_fd_pr__pfet_01v8[id] @m.xloop.xm2.msky130_fd_pr__pfet_01v8[id]
+ @m.xloop.xm3.msky130_fd_pr__pfet_01v8[id]
dc temp -40 85 5
let tap_error = v(vtap) - v(ref)
let top_ratio = @m.xloop.xm3.msky130_fd_pr__pfet_01v8[id] / @m.xloop.xm1.msky130_fd_pr__pfet_01v8[id]
let b_ratio = @m.xloop.xm2.msky130_fd_pr__pfet_01v8[id] / @m.xloop.xm1.msky130_fd_pr__pfet_01v8[id]
wrdata mirror.txt v(vbp) tap_error top_ratio b_ratio
.endc
.end
