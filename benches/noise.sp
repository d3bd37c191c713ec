* Output noise of V_i, 1 Hz to 1 MHz
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1
noise v(vi) vsupply dec 20 1 1meg
setplot noise2
let vi_uvrms = onoise_total * 1e6
echo "vi_uvrms = $&vi_uvrms"
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
