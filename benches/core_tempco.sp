* Temperature coefficient of the trimmed tap with the core drawn
.include ../spice/bandgap.sp
.param vdd=1.8
.param trim_code=16

* supply through a pad and bond wire stand-in
vsupply supply 0 {vdd}
rsupply supply vdd 10
cdecouple vdd 0 100p

* trim pins from the tester through 1 kOhm and a 10 pF pad
vtrim0 trim0_drive 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_drive 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3_drive 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4_drive 0 {vdd*floor(trim_code/16)}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
ctrim0 trim0 0 10p
ctrim1 trim1 0 10p
ctrim2 trim2 0 10p
ctrim3 trim3 0 10p
ctrim4 trim4 0 10p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vtap vbp ready bandgap

* capacitance on the tap, which takes no part in this DC sweep
xcin_vi vtap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_vim vtap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias devices of the two buffers (w=10 each) and the two preamps (w=20 each) on the gate line
xbias nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xbias_load nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DC accuracy
* At the default reltol of 1e-3 a point may stop 0.5 mV from its solution, and the next point of
* a temperature sweep then started from there and fell into the start-up latch's balanced point
* (bandgap alone, tt, -40 C). 1e-5 gives a smooth curve.
.option reltol=1e-5

* working state, with the start-up let go
* The start-up's release latch has a balanced DC point with its push still on, where the sweep
* solved at ff_hot (4992 ppm/C). A supply ramp never stops there.
.nodeset v(xdut.xloop.a)=0.7 v(xdut.xloop.b)=0.7 v(xdut.xloop.ta)=0.35 v(xdut.xloop.tb)=0.35 v(vbp)=0.6
+ v(ready)={vdd} v(xdut.xloop.xstart.released)={vdd} v(xdut.xloop.xstart.k)=0

* trim search at 27 C on vtap
.control
set num_threads=1
set trim_node = vtap
.endc
.include include/trim_search.sp

.control
set wr_singlescale
set wr_vecnames
save vtap xdut.xloop.a

* solve the trimmed die at each temperature, box method in the post script
* A temperature sweep continues from its last point, and where Newton fails there gmin stepping
* can settle at the start-up latch's balanced point with the push still on (bandgap alone: tt at
* -40 C, V(vtap) 0.873 V, and ss_cold at -31 C and -3 C). Each temperature is solved on its own
* from the working-state nodeset above instead.
echo "temp vtap" > core_tempco.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$t
  op
  let tap_now = v(vtap)
  echo "$t $&tap_now" >> core_tempco.txt
end
.endc
.end
