* Buffer loop stability, offset, supply rejection and noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/tap_filter.sp
.include ../../spice/buffer.sp
.include ../../spice/output_mux.sp
.param vdd=1.8

* supplies, with the quiet buffer on its own meter
vdd vdd 0 dc {vdd} ac 0
vmeter vdd vdd_quiet dc 0

* gate line stand-in for the bandgap mirror
xmirror vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias vbp 0 2.2u

* tap string and trim mux stand-in, one for each pair of buffers, each behind its own tap filter
* The start-up has released, so both filters are open.
vtap tap 0 0.5
rready vdd ready 10k
rtap_a tap vtap_a 50k
rtap_b tap vtap_b 50k
xfilter_a vtap_a filtered_a ready vbp vdd 0 tap_filter
xfilter_b vtap_b filtered_b ready vbp vdd 0 tap_filter

* loop A: V_i buffer with 20 pF, its V_im partner beside it
xvi_a filtered_a inn_a vi_a vbp vdd 0 buffer_opamp
vprobe_a inn_a vi_a dc 0 ac 0
iprobe_a 0 inn_a dc 0 ac 0
cload_vi_a vi_a 0 20p
xvim_a filtered_a vim_a vbp vdd 0 buffer
cload_vim_a vim_a 0 20p

* loop B: as loop A, with the mux closed onto the pad
xvi_b filtered_b inn_b vi_b vbp vdd 0 buffer_opamp
vprobe_b inn_b vi_b dc 0 ac 0
iprobe_b 0 inn_b dc 0 ac 0
cload_vi_b vi_b 0 20p
xvim_b filtered_b vim_b vbp vdd 0 buffer
cload_vim_b vim_b 0 20p
xmux vi_b vim_b vdd 0 0 vdd pad vdd 0 output_mux
cpad pad 0 10p

* a buffer alone, its input held by the tap source
xquiet tap quiet vbp vdd_quiet 0 buffer
cload_quiet quiet 0 20p

.control
set num_threads=1
save vi_a inn_a vim_a vtap_a filtered_a inn_b quiet tap vprobe_a#branch vprobe_b#branch vmeter#branch

* measure offset and supply current
op
let offset = 1000*(v(quiet) - v(tap))
let idd = 1e6*i(vmeter)
let filter_drop = 1e6*(v(vtap_a) - v(filtered_a))
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"
echo "filter_drop_uv = $&filter_drop"

* inject voltage in both loops, then current
alter vprobe_a acmag=1
alter vprobe_b acmag=1
ac dec 20 0.1 100meg
alter vprobe_a acmag=0
alter vprobe_b acmag=0
alter iprobe_a acmag=1
alter iprobe_b acmag=1
ac dec 20 0.1 100meg

* combine the two runs into Tian's loop gain
let loop_a = -1/(1 - 1/(2*(ac1.i(vprobe_a)*ac2.v(inn_a) - ac1.v(inn_a)*ac2.i(vprobe_a)) + ac1.v(inn_a) + ac2.i(vprobe_a)))
let loop_b = -1/(1 - 1/(2*(ac1.i(vprobe_b)*ac2.v(inn_b) - ac1.v(inn_b)*ac2.i(vprobe_b)) + ac1.v(inn_b) + ac2.i(vprobe_b)))
let gain_a = db(loop_a)
let phase_a = 180/pi*cph(loop_a)
let gain_b = db(loop_b)
let phase_b = 180/pi*cph(loop_b)
meas ac fc_20p_hz when gain_a=0 fall=1
meas ac phase_20p_deg find phase_a when gain_a=0 fall=1
meas ac fc_pad_hz when gain_b=0 fall=1
meas ac phase_pad_deg find phase_b when gain_b=0 fall=1
meas ac loop_gain_db find gain_a at=0.1
let pm_20p = 180 + phase_20p_deg
let pm_pad = 180 + phase_pad_deg
echo "pm_20p_deg = $&pm_20p"
echo "pm_pad_deg = $&pm_pad"

* ripple vdd with the tap held
alter iprobe_a acmag=0
alter iprobe_b acmag=0
alter vdd acmag=1
ac dec 20 0.1 10meg
let rejection = -db(v(quiet))
meas ac psrr_dc_db find rejection at=0.1
meas ac psrr_1mhz_db find rejection at=1meg

* tap filter response, from the tap to the buffers' inputs
alter vdd acmag=0
alter vtap acmag=1
ac dec 20 1 1meg
let filter_gain = db(v(filtered_a)/v(vtap_a))
meas ac filter_corner_hz when filter_gain=-3 fall=1
alter vtap acmag=0

* output noise of the buffer alone, 1 Hz to 1 MHz
* A save list leaves the noise analysis with no output, so it is dropped first.
delete all
noise v(quiet) vdd dec 20 1 1meg
let buffer_uvrms = onoise_total * 1e6
echo "buffer_uvrms = $&buffer_uvrms"
.endc
.end
