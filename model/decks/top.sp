* Bandgap loop broken at the gate line, at the corner's temperature
.include @HEADER@
.include @CELLS@
.include @PARENTS@

vsupply vdd 0 {vdd}

* code 16 on the trim pins, the gate line at its working level
xloop vdd 0 0 0 0 0 vdd vtap vbp amp ready bandgap_loop
vbp vbp 0 dc @GATE@ ac 1
@NODESET@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1 1meg
let sense = v(xloop.tb) - v(xloop.ta)
let tap_re = real(v(vtap))
let tap_im = imag(v(vtap))
let amp_re = real(v(amp))
let amp_im = imag(v(amp))
let sense_re = real(sense)
let sense_im = imag(sense)
wrdata top.txt tap_re tap_im amp_re amp_im sense_re sense_im
.endc
.end
