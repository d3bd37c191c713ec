* Output noise of V_i, 1 Hz to 1 MHz
.include ../spice/ctia_bias.sp
.include include/tester.sp
.param vdd=1.8
vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise on V_i
noise v(vi) vsupply dec 20 1 1meg
setplot noise2
let vi_uvrms = onoise_total * 1e6
echo "vi_uvrms = $&vi_uvrms"
setplot noise1
wrdata noise.txt onoise_spectrum

* noise of the tap alone and behind the filter, for the model's estimate
noise v(xdut.vtap) vsupply dec 20 1 1meg
let vtap_uvrms = onoise_total * 1e6
echo "vtap_uvrms = $&vtap_uvrms"
noise v(xdut.filtered) vsupply dec 20 1 1meg
let filtered_uvrms = onoise_total * 1e6
echo "filtered_uvrms = $&filtered_uvrms"

* DC drop across the filter, from the leakage of the buffers' gates and the bypass
op
let filter_drop_uv = (v(xdut.vtap) - v(xdut.filtered)) * 1e6
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
