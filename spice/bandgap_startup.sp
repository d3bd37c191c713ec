* Bandgap start-up

.subckt bandgap_startup vbp a o1 ready vdd vss

* reference Vbe: a unit pnp at a small copy of the leg current
xmc1 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; three in series, 1/70 of a leg, 32 nA
xmc2 c2 vbp c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 c3 vbp c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsc s ready c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; opens on release
xqs vss vss s sky130_fd_pr__pnp_05v5_W3p40L3p40  ; same unit as Q1

* comparator: k stays high until Q1 carries more than the copy current
xmt1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; tail, also 1/70 of a leg
xmt2 t2 vbp t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt3 t3 vbp t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmst cm ready t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; opens on release
xmpa k a cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak inversion at any leg current, so k falls once Q1 carries more than the copy
xmps m s cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnm m m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnk k m ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; release device
xmns ns s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; no release before s carries a Vbe

* ground the idle comparator
* The switches open below the mirror copies, which then hold their own nodes at vdd. These
* tie the nodes beneath them to vss, so that no node of the released start-up floats.
xmrs s ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrc cm ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrm m ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrn ns ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull k up while the gate line is high and a is low, so that the zero-current state always kicks
xmz k a vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; lvt, on with 0.8 V of gate line at ss -40 C; well on vdd, so the body effect keeps it off in operation with the gate line up to 0.38 V above a (ff 85 C)

* hold the release
* Once ready is high, the copy leg and the comparator tail are open and nothing drives k, so this
* keeper holds it low. It lets go when a falls, so that the detector above can set k again.
xmh1 k ready h vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh2 h a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick enable, low while k is high
xmin ready k vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; strong against xmip, so ready falls while k is still near an NMOS threshold
xmip ready k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick device: every kick current below flows through it
xmk kx ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* drive the op-amp's first-stage output up
* The kick enters at o1, and the op-amp's second stage pulls the gate line down.
xmko o1 vss kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 0.7 to 1.8 uA, near the first stage's own 0.9 uA, so o1 is near its working level at release

* pull the gate line down while the core is dead
* The long travel of the gate line from vdd to a mirror threshold is done by xmpl, which stops
* once a rises past an lvt threshold (a quarter to half of the leg current), well before the
* current reaches its working value. The small o1 kick then brings the loop in without overshoot.
xmda d a kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn d a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; strong against xmda, so d falls near the lvt threshold
xmpl vbp d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; about 4 uA at full d, so the gate line falls at up to 0.25 V/us

* wire load
cw_s s vss 2f
cw_cm cm vss 2f
cw_m m vss 2f
cw_k k vss 2f
cw_kb ready vss 2f
cw_kx kx vss 2f
cw_d d vss 2f

.ends bandgap_startup
