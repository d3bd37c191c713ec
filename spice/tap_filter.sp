* Tap low-pass filter with start-up bypass

.subckt tap_filter vtap out ready vbp vdd vss

* low-pass into both buffers
* The capacitor is also what the tap carries while the bypass is closed, and more than about
* 20 pF slows the string top enough to spend the start-up's margin at ss_cold.
xr1 vtap r1 vss sky130_fd_pr__res_high_po w=0.35 l=1900  ; 1.9 MOhm a segment, eight in series
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr8 r7 out vss sky130_fd_pr__res_high_po w=0.35 l=1900
xc out vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87  ; 15.1 pF, a pole at 0.57 to 0.84 kHz with both buffers' inputs

* bypass across the resistor, closed while close is high
xsw vtap close out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; under 6 kOhm at ss_cold, l=0.5 for low leakage

* release invert
xin ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* delay
* Once ready rises, a copy of the leg current charges xcd towards vdd, and the filter opens when
* the trigger trips. The tap has settled by then at every locked corner. Once charged, the copy
* has no headroom left and draws nothing.
xds s1 ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 s2 vbp s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; three in series, 30 to 40 nA
xd2 s3 vbp s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 d vbp s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcd d vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.3 pF, 95 to 115 us from ready to the trigger
xdr d ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; empties xcd as soon as ready falls

* Schmitt trigger on the slow ramp, so that the bypass opens once and cleanly
xtp1 tp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp2 close d tp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp3 tp close vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn1 tn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn2 close d tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn3 tn close vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
cw_out out vss 10f
cw_d d vss 2f
cw_close close vss 2f
cw_ready_b ready_b vss 2f

.ends tap_filter
