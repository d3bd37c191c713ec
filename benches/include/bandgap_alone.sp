* Bandgap alone on a supply ramp, with its gate-line loads

* supply ramp from 0 V through a pad and bond wire stand-in
vsup sup 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup sup vdd 10
cdec vdd 0 100p

* trim code 16, tied to the supply as the tester holds it
rcode vdd trim4 1k
ccode trim4 0 10p

xdut vdd 0 0 0 0 0 trim4 vtap vbp ready bandgap

* the tap filter, and the two buffer inputs after it
* The filter's bypass holds its capacitor on the tap until some 100 us after ready, and its delay
* takes a copy of the leg current from the gate line.
xfilter vtap filtered ready vbp vdd 0 tap_filter
cload filtered 0 2p

* bias devices of the two buffers and the two preamp tails on the gate line
xbias_vi bias_vi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_vi bias_vi bias_vi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_vim bias_vim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_vim bias_vim bias_vim 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_hi tail_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdump_hi tail_hi 0 0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_lo tail_lo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdump_lo tail_lo 0 0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_vbp vbp 0 50f

* working state, for the reference operating point only
.param guess=0.8
.nodeset v(xdut.xloop.a)={guess} v(xdut.xloop.b)={guess} v(xdut.xloop.ta)={guess/2} v(xdut.xloop.tb)={guess/2}
+ v(xdut.xloop.xstart.k)=0
