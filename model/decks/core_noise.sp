* Core noise at its working current, at the corner's temperature
.include @HEADER@
.include @CELLS@

ia 0 a dc @CURRENT@ ac 1
ib 0 b dc @CURRENT_B@
xcore a b ta tb 0 bandgap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tb, ta) ia dec 10 1 1meg
setplot previous
wrdata core_noise.txt onoise_spectrum
.endc
.end
