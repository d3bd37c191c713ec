* Bandgap DC and temperature coefficient
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bandgap.sp
.param vdd=1.8

* supply through a pad and bond wire stand-in
vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p

* trim code 16 from the tester through its pad impedance
vcode code 0 {vdd}
rcode code trim4 1k
ccode trim4 0 10p

xdut vdd 0 0 0 0 0 trim4 vtap vbp ready bandgap

* two buffer inputs on the tap
cload vtap 0 10p

* bias devices of the two buffers and two preamps on the gate line
xbias nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xbiasn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.nodeset v(xdut.xloop.a)=0.7 v(xdut.xloop.b)=0.7 v(vbp)=0.6

.control
set num_threads=1
save vdd vtap xdut.xloop.a xdut.xloop.ta xdut.xloop.tb xdut.xloop.t16 xdut.xloop.xamp.cs xdut.xloop.xamp.mir xdut.xloop.o1
+ @m.xdut.xloop.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xm3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xloop.xamp.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xamp.xm7.msky130_fd_pr__pfet_01v8[id]

* measure V(t16) at 27 C; a one-point sweep leaves the corner temperature in place
dc temp 27 27 1
let v16 = v(xdut.xloop.t16)
let vtap27 = v(vtap)
echo "v16 = $&v16"
echo "vtap = $&vtap27"

* sweep temperature both ways for the box-method coefficient
* A DC point that fails Newton falls back on gmin stepping, which can settle where both pnp are
* off if the die's offset has the wrong sign, and the released start-up does not leave that state
* in a DC analysis. The sweep is run up and then down, and each temperature keeps the higher of
* its two V(t16), which is the working state.
dc temp -40 85 5
let rising = v(xdut.xloop.t16)
set rising_plot = $curplot
dc temp 85 -40 -5
let v16t = v(xdut.xloop.t16)
let points = length(v16t)
let index = 0
while index lt points
  let other = {$rising_plot}.rising[points - 1 - index]
  if other gt v16t[index]
    let v16t[index] = other
  end
  let index = index + 1
end
let tc = (maximum(v16t) - minimum(v16t))/mean(v16t)/125*1e6
echo "tc_ppm = $&tc"

* report currents and headroom at the corner temperature
op
let core = 1e6*(@m.xdut.xloop.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xloop.xm2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xloop.xm3.msky130_fd_pr__pfet_01v8[id])
let amp = 1e6*(@m.xdut.xloop.xamp.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xloop.xamp.xm7.msky130_fd_pr__pfet_01v8[id])
let offset = 1e3*(v(xdut.xloop.tb) - v(xdut.xloop.ta))
let mirror_vsd = v(vdd) - v(xdut.xloop.a)
let tail_vsd = v(vdd) - v(xdut.xloop.xamp.cs)
let pair_vsd = min(v(xdut.xloop.xamp.cs) - v(xdut.xloop.xamp.mir), v(xdut.xloop.xamp.cs) - v(xdut.xloop.o1))
echo "core_ua = $&core"
echo "opamp_ua = $&amp"
echo "va = $&v(xdut.xloop.a)"
echo "vta = $&v(xdut.xloop.ta)"
echo "input_offset_mv = $&offset"
echo "mirror_vsd = $&mirror_vsd"
echo "tail_vsd = $&tail_vsd"
echo "pair_vsd = $&pair_vsd"
.endc
.end
