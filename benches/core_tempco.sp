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

* input capacitors of the two buffers on the tap
xcin_vi vtap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_vim vtap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias devices of the two buffers (w=10 each) and the two preamps (w=20 each) on the gate line
xbias nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xbias_load nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.nodeset v(xdut.xloop.a)=0.7 v(xdut.xloop.b)=0.7 v(vbp)=0.6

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

* sweep the trimmed die, box method in the post script
dc temp -40 85 5
wrdata core_tempco.txt v(vtap)
let vtap_min = minimum(v(vtap))
let vtap_max = maximum(v(vtap))
echo "vtap_min_v = $&vtap_min"
echo "vtap_max_v = $&vtap_max"
.endc
.end
