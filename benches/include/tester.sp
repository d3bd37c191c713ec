* Tester and board around the IP

.param trim_code=16 rst_release=0 rst_at=2u start_on=0 start_at=4u clk_on=0 clk_at=1u
.param vth_hi_level=0.5075 vth_lo_level=0.4925

* trim pins, static, from the code
vtrim0 trim0_drive 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_drive 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3_drive 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4_drive 0 {vdd*floor(trim_code/16)}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* thresholds through 1 kOhm and a 10 pF pad
vth_hi vth_hi_drive 0 {vth_hi_level}
vth_lo vth_lo_drive 0 {vth_lo_level}
rth_hi vth_hi_drive vth_hi 1k
rth_lo vth_lo_drive vth_lo 1k
cth_hi vth_hi 0 10p
cth_lo vth_lo 0 10p

* clock, reset and start through 1 kOhm and a 10 pF pad, 5 ns edges
* A stopped clock starts after 1 s, so that its edges set no breakpoints in the run.
vclk clk_drive 0 pulse(0 {vdd} {clk_at+(1-clk_on)} 5n 5n 495n 1u)
vrst rst_drive 0 pwl(0 0 {rst_at} 0 {rst_at+5n} {vdd*rst_release})
vstart start_drive 0 pwl(0 0 {start_at} 0 {start_at+5n} {vdd*start_on} {start_at+2u} {vdd*start_on} {start_at+2u+5n} 0)
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rstart start_drive st_start 1k
cclk clk 0 10p
crst rst_n 0 10p
cstart st_start 0 10p

* working state, for every operating point
* A die whose op-amp offset has the adverse sign also has a DC state with both pnp off, and the
* start-up's release latch a balanced DC point with the push still on. A temperature sweep solved
* in the latter (V_i at 0.87 to 1.17 V, tt) and a self-test at fs_hot_lv started from the former
* (V_i 0.16 V) after gmin stepping. A supply ramp leaves neither (startup, startup_ramp and the
* mismatch ramps, and that self-test sample's own die ramped in 10 us and 1 ms), so operating
* points start from the working state with the start-up let go. A bench may retry with another
* guess of node a.
.param guess=0.7
.nodeset v(xdut.xbg.xloop.a)={guess} v(xdut.xbg.xloop.b)={guess} v(xdut.xbg.xloop.ta)={guess/2}
+ v(xdut.xbg.xloop.tb)={guess/2} v(xdut.ready)={vdd} v(xdut.xbg.xloop.xstart.released)={vdd}
+ v(xdut.xbg.xloop.xstart.k)=0

* the IP
xdut vdd 0 vi vim trim0 trim1 trim2 trim3 trim4 test_pad vth_hi vth_lo clk rst_n st_start st_done st_pass ctia_bias

* pixel array on each bias, tester pads on the outputs
cvi vi 0 20p
cvim vim 0 20p
cpad test_pad 0 10p
cdone st_done 0 10p
cpass st_pass 0 10p
