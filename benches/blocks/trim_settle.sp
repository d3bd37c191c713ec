* Settling of V_i after a trim code step, filter open
.include ../../spice/ctia_bias.sp
.param vdd=1.8
.param code_from=16 code_to=17 step_at=20u
vsupply vdd 0 {vdd}

* trim pins through the tester's 1 kOhm, stepped from one code to the next
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vtrim0 trim0_drive 0 pwl(0 {vdd*bit(code_from,1)} {step_at} {vdd*bit(code_from,1)} {step_at+5n} {vdd*bit(code_to,1)})
vtrim1 trim1_drive 0 pwl(0 {vdd*bit(code_from,2)} {step_at} {vdd*bit(code_from,2)} {step_at+5n} {vdd*bit(code_to,2)})
vtrim2 trim2_drive 0 pwl(0 {vdd*bit(code_from,4)} {step_at} {vdd*bit(code_from,4)} {step_at+5n} {vdd*bit(code_to,4)})
vtrim3 trim3_drive 0 pwl(0 {vdd*bit(code_from,8)} {step_at} {vdd*bit(code_from,8)} {step_at+5n} {vdd*bit(code_to,8)})
vtrim4 trim4_drive 0 pwl(0 {vdd*bit(code_from,16)} {step_at} {vdd*bit(code_from,16)} {step_at+5n} {vdd*bit(code_to,16)})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
ctrim0 trim0 0 10p
ctrim1 trim1 0 10p
ctrim2 trim2 0 10p
ctrim3 trim3 0 10p
ctrim4 trim4 0 10p

* tester in normal mode: thresholds forced, clock stopped, sequencer held in reset
vth_hi vth_hi_drive 0 0.5075
vth_lo vth_lo_drive 0 0.4925
rth_hi vth_hi_drive vth_hi 1k
rth_lo vth_lo_drive vth_lo 1k
cth_hi vth_hi 0 10p
cth_lo vth_lo 0 10p
rclk clk 0 1k
rrst rst_n 0 1k
rstart st_start 0 1k
cclk clk 0 10p
crst rst_n 0 10p
cstart st_start 0 10p

* the IP with the pixel array and the tester's pads
xdut vdd 0 vi vim trim0 trim1 trim2 trim3 trim4 test_pad vth_hi vth_lo clk rst_n st_start st_done st_pass ctia_bias
cvi vi 0 20p
cvim vim 0 20p
cpad test_pad 0 10p
cdone st_done 0 10p
cpass st_pass 0 10p

.control
set num_threads=1
save vi xdut.vtap xdut.filtered xdut.xfilter.close

* one code up, one code up across every bit, seven codes up
compose from_codes values 16 15 16
compose to_codes values 17 16 23
compose stop_times values 1.2m 1.2m 1.6m
let case = 0
while case lt 3
  let from_now = from_codes[case]
  let to_now = to_codes[case]
  let stop_now = stop_times[case]

  * settled V_i at the new code
  alterparam code_from = $&to_now
  alterparam code_to = $&to_now
  reset
  op
  let vi_settled = v(vi)
  set vi_final = "$&vi_settled"

  * step from the old code
  alterparam code_from = $&from_now
  reset
  tran 1u $&stop_now
  meas tran vi_start find v(vi) at=19u
  meas tran bypass_max max v(xdut.xfilter.close)

  * last time V_i lies more than 0.1 mV from its settled value
  let error_mv = abs(v(vi) - $vi_final) * 1000
  let late = error_mv gt 0.1
  let last = 0
  let point = 0
  while point lt length(late)
    if late[point] gt 0
      let last = point
    end
    let point = point + 1
  end
  let settle_us = (time[last] - 20u) * 1e6
  let step_mv = ($vi_final - vi_start) * 1000
  let end_error_mv = error_mv[length(error_mv) - 1]
  echo "case = $&case"
  echo "code_step = $&from_now to $&to_now"
  echo "vi_step_mv = $&step_mv"
  echo "settle_0p1mv_us = $&settle_us"
  echo "end_error_mv = $&end_error_mv"
  echo "bypass_max_v = $&bypass_max"
  let case = case + 1
end
.endc
.end
