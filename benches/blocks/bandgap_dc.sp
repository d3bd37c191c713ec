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

* DC accuracy
* At the default reltol of 1e-3 a point may stop 0.5 mV from its solution, and the next point of
* a temperature sweep then started from there and fell into the start-up latch's balanced point
* (bandgap alone, tt, -40 C). 1e-5 gives a smooth curve.
.option reltol=1e-5

* working state, with the start-up let go
.param guess=0.7
.nodeset v(xdut.xloop.a)={guess} v(xdut.xloop.b)={guess} v(xdut.xloop.ta)={guess/2} v(xdut.xloop.tb)={guess/2} v(vbp)=0.6
+ v(ready)={vdd} v(xdut.xloop.xstart.released)={vdd} v(xdut.xloop.xstart.k)=0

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
set v16_value = "$&v16"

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

* solve each temperature on its own for the box-method coefficient, in the post script
* A temperature sweep continues from its last point, and where Newton fails there gmin stepping
* can settle with both pnp off, or at the start-up latch's balanced point with the push still on.
* Even from the working-state nodeset an operating point landed there at some temperatures at
* 1.62 V (V(t16) up to 0.79 V), so each is retried from other guesses until ready is high and
* V(t16) lies within 50 mV of its value at 27 C.
echo "temp v16" > bandgap_dc_tempco.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  foreach guess 0.7 0.8 0.6 0.9
    alterparam guess = $guess
    reset
    option temp=$t
    op
    let v16_now = v(xdut.xloop.t16)
    if v(ready) gt 0.9 * v(vdd)
      if abs(v16_now - $v16_value) lt 0.05
        break
      end
    end
  end
  echo "$t $&v16_now" >> bandgap_dc_tempco.txt
end
.endc
.end
