* Tap filter with its bypass open, both buffers as its load
.include @HEADER@
.include @CELLS@

vsupply vdd 0 dc {vdd}
vready ready 0 dc {vdd}
vtap vtap 0 dc @TAP@ ac 1
vgate vbp 0 dc @GATE@

xfilter vtap out ready vbp vdd 0 tap_filter
xbuf_vi out vi vbp vdd 0 buffer
xbuf_vim out vim vbp vdd 0 buffer
cvi vi 0 20p
cvim vim 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1 1meg
let response = mag(v(out))
wrdata filter.txt response

* the filter's own noise, with the tap held by the source
noise v(out) vtap dec 10 1 1meg
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
