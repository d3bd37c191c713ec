* Buffer offset at the tap voltage and gate line
.include @HEADER@
.include @CELLS@

vsupply vdd 0 dc {vdd} ac 1
@TAP@
@GATE@
xbuffer inp out vbp vdd 0 buffer
cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
let offset = v(out) - v(inp)
wrdata buffer.txt offset

* output noise at the corner's temperature, the input held
noise v(out) vsupply dec 10 1 1meg
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc
.end
