StrongARM decision and hold through the clock-low phase
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/preamp.sp
.include ../../spice/strongarm.sp

.param vdd=1.8
.param common=0.5
.param overdrive=2m

* supply
vsupply vdd 0 {vdd}

* gate line stand-in for the bandgap
* The trimmed bandgap puts 0.5 V across about 227 kOhm of tap string, so the stand-in draws 0.5 V over
* a res_high_po of that size. Its current then follows the resistor corner and temperature as the
* mirror's does, and the preamp's resistor loads sit where they sit on chip.
vreference reference 0 0.5
xreference reference reference_sense 0 sky130_fd_pr__res_high_po w=1.41 l=985
vsense reference_sense 0 0
fbias vbp 0 vsense 1
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* preamp enabled, en_b from a kit inverter as on chip
xenable vdd 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1

* tester clock through its pad, then gated as on chip
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclock clock_source clock_pad 1k
cclock clock_pad 0 10p
xgate clock_pad vdd 0 0 vdd vdd clk sky130_fd_sc_hd__and2_1

* inputs through their pads
* The sign of the overdrive for the decision at edge k (k us) is set 100 ns after edge k-1:
* + + - - + - + - +
vinput_p source_p 0 pwl(0 {common+overdrive}
+ 2.1u {common+overdrive} 2.105u {common-overdrive}
+ 4.1u {common-overdrive} 4.105u {common+overdrive}
+ 5.1u {common+overdrive} 5.105u {common-overdrive}
+ 6.1u {common-overdrive} 6.105u {common+overdrive}
+ 7.1u {common+overdrive} 7.105u {common-overdrive}
+ 8.1u {common-overdrive} 8.105u {common+overdrive})
rinput_p source_p pad_p 1k
cinput_p pad_p 0 10p
vinput_n source_n 0 {common}
rinput_n source_n pad_n 1k
cinput_n pad_n 0 10p

* comparator
xpreamp pad_p pad_n stage_p stage_n vdd en_b vbp vdd 0 preamp
xcomparator stage_p stage_n clk 0 outp outn vdd 0 strongarm

* sequencer input stand-in
xload_p outp 0 0 vdd vdd load_p sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd clk outp outn pad_p pad_n stage_p stage_n xpreamp.common
* Use Gear integration, because trapezoidal ringing once flipped a held latch within one step.
option method=gear
* Cap the step at 0.2 ns. The latch regenerates in about 1 ns, and with the default 1 ns cap the
* solver could settle a decision or flip a held latch on numerical error alone.
tran 1n 10u 0 0.2n

* expected decision at edges 1 to 9 us
let expected = vector(9)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 0
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let expected[8] = 1

let supply = v(vdd)[0]
let held = 1
let correct = 1
let outp_high_v = supply
let outp_low_v = 0
let outn_high_v = supply
let outn_low_v = 0

* check each decision through the clock-low phase that follows it
let k = 0
repeat 9
  let start = (k + 1) * 1u + 100n
  let stop = (k + 2) * 1u
  meas tran p_min min v(outp) from=$&start to=$&stop
  meas tran p_max max v(outp) from=$&start to=$&stop
  meas tran n_min min v(outn) from=$&start to=$&stop
  meas tran n_max max v(outn) from=$&start to=$&stop
  if expected[k] > 0.5
    if p_min < outp_high_v
      let outp_high_v = p_min
    end
    if n_max > outn_low_v
      let outn_low_v = n_max
    end
    if p_min < 0.5 * supply
      let correct = 0
    end
    if p_min < 0.9 * supply or n_max > 0.1 * supply
      let held = 0
    end
  else
    if p_max > outp_low_v
      let outp_low_v = p_max
    end
    if n_min < outn_high_v
      let outn_high_v = n_min
    end
    if n_min < 0.5 * supply
      let correct = 0
    end
    if n_min < 0.9 * supply or p_max > 0.1 * supply
      let held = 0
    end
  end
  let k = k + 1
end

* decision delay from the gated clock to the output that changes
let half = supply / 2
meas tran delay_fall trig v(clk) val=$&half td=2.9u rise=1 targ v(outn) val=$&half td=2.9u rise=1
meas tran delay_rise trig v(clk) val=$&half td=4.9u rise=1 targ v(outp) val=$&half td=4.9u rise=1
let decision_delay_ns = delay_rise * 1e9
if delay_fall > delay_rise
  let decision_delay_ns = delay_fall * 1e9
end

* preamp gain and the pair's smaller drain headroom, settled before the decisions at 2 us (+) and 4 us (-)
let preamp_gain = 1e6
let preamp_vsd_v = supply
let k = 0
repeat 2
  let at_time = 1.99u + k * 2u
  meas tran stage_p_v find v(stage_p) at=$&at_time
  meas tran stage_n_v find v(stage_n) at=$&at_time
  meas tran pad_p_v find v(pad_p) at=$&at_time
  meas tran pad_n_v find v(pad_n) at=$&at_time
  meas tran common_v find v(xpreamp.common) at=$&at_time
  let gain = (stage_p_v - stage_n_v) / (pad_p_v - pad_n_v)
  let high_side = stage_p_v
  if stage_n_v gt stage_p_v
    let high_side = stage_n_v
  end
  if gain lt preamp_gain
    let preamp_gain = gain
  end
  if common_v - high_side lt preamp_vsd_v
    let preamp_vsd_v = common_v - high_side
  end
  let k = k + 1
end

echo "held = $&held"
echo "decisions_correct = $&correct"
echo "outp_high_v = $&outp_high_v"
echo "outp_low_v = $&outp_low_v"
echo "outn_high_v = $&outn_high_v"
echo "outn_low_v = $&outn_low_v"
echo "decision_delay_ns = $&decision_delay_ns"
echo "preamp_gain = $&preamp_gain"
echo "preamp_vsd_v = $&preamp_vsd_v"
.endc
.end
