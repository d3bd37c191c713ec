* Whole circuit over temperature, trimmed at 27 C
.include @HEADER@
.include @CELLS@
.include @PARENTS@
.include @ROOT@/benches/include/tester.sp

vsupply vdd 0 dc {vdd} ac 1
.include @ROOT@/benches/include/trim_search.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
wrdata sweep.txt v(vi) v(vim)
* the integrated plot is the current one after the analysis
noise v(vi) vsupply dec 20 1 1meg
let vi_uvrms = onoise_total * 1e6
echo "transistor_noise_uvrms = $&vi_uvrms"
.endc
.end
