* Bandgap op-amp offset at the core's common mode and gate line
.include @HEADER@
.include @CELLS@

vsupply vdd 0 dc {vdd} ac 1

* inputs at the model's tap voltage, output held at the gate line
* The transresistance drives the input difference until the output source carries no current,
* which is the offset at that output level.
@COMMON@
@GATE@
vsense drive out dc 0
* At 1e9 the sweep's last point (85 C, tt) jumped to an input difference of -1200 V; at 1e8 the
* residual output current is still 1e-12 A a 0.1 mV offset, under 0.1 uV at the input.
hin inp inn vsense 1e8
xamp inp inn out o1 vdd 0 bandgap_opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
let offset = v(inp) - v(inn)
wrdata opamp.txt offset

* input-referred noise at the corner's temperature: the transresistance nulls the output's
* noise current, so the input difference carries the op-amp's own noise
noise v(inp, inn) vsupply dec 10 1 1meg
setplot previous
wrdata opamp_noise.txt onoise_spectrum
.endc
.end
