* Bandgap start-up

.subckt bandgap_startup vbp a o1 ready vdd vss

* reference Vbe: a unit pnp at a small copy of the leg current
xmc1 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; three in series, 1/70 of a leg, 32 nA
xmc2 c2 vbp c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 c3 vbp c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsc s released c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; opens on release
xqs vss vss s sky130_fd_pr__pnp_05v5_W3p40L3p40  ; same unit as Q1

* comparator: u rises once Q1 carries the copy current, r once it carries several times that
* Each output takes half of the s side against a copy of the a side, so the thresholds are set
* by the mirror ratios alone. r's threshold is near the working point at ss -40 C, so its
* devices are twice the first cut's area and its mirror 1.5 rather than 2.
xmt1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; tail, also 1/70 of a leg
xmt2 t2 vbp t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt3 t3 vbp t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmst cm released t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; opens on release
xmpa m a cm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; weak inversion at any leg current; twice the area of the first cut, against mismatch
xmpr r s cm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpu u s cm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnm m m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnr r m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1  ; 1.5 times xmnm; at twice, a tt and an ss_cold mismatch sample of 30 never let go
xmnu u m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as xmnm: Q1 at 2 to 2.5 times the copy

* release: pull k down
* The comparator's output current charges xcr, so the release waits until Q1 has stayed above
* its threshold for some 10 to 30 us. A core that overshoots and falls back resets the wait.
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF
xmrl k r g vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; several times the latch below
xmrg g s vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 nf=1 ad=0.487 as=0.487 pd=4.42 ps=4.42  ; no release before s carries a Vbe

* hold k at vdd while kicking
xml1 l1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; the tail's copy
xml2 l2 vbp l1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3 l3 vbp l2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml k released l3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull k up while the gate line is high and a is low, so that a released core that stops always kicks
* The switch opens while kicking, because k then sits above the gate line and xmz would pull it down.
xmz z a vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; lvt, on with 0.8 V of gate line at ss -40 C; well on vdd, so the body effect keeps it off in operation with the gate line up to 0.38 V above a (ff 85 C)
xmzn k released z vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmzp k kick z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold the release
* Once released is high, nothing else drives k, so this keeper holds it low. It lets go when a
* falls, so that the detector above can set k again.
xmh1 k released h vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh2 h a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick enable, low while k is high
* released is pulled up only through a copy of the gate line, so it stays low until the mirror
* conducts. On a slow supply ramp the start-up then stays in its kick, and ready low, until the
* core itself has started.
xmin released k vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lvt and strong against xmip, so released falls while k is still below vbp in a core stopped at -40 C
xmip released k q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmiq q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; a copy of the gate line

* buffer the release to ready
xmbn kick released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp kick released vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon ready kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop ready kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* kick device: every kick current below flows through it
xmk kx released vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* push the op-amp's first-stage output up until Q1 conducts
* A current into o1 acts as an input offset in the sense that raises the current, so the loop
* itself carries the core through the region where both pnp are off. The push stops once u
* rises, and comes back if Q1 falls again before the release, so the release leaves no step.
xmuh w u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; strong against xmuk
xmuk w vss kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut cu vss kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 0.7 to 1.8 uA
xmuo o1 w cu vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull the gate line down while the core is dead
* The long travel of the gate line from vdd to a mirror threshold is done by xmpl, which stops
* once a rises past an lvt threshold (a quarter to half of the leg current), well before the
* current reaches its working value. The push into o1 then brings the loop in.
xmda d a kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn d a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; strong against xmda, so d falls near the lvt threshold
xmpl vbp d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; about 4 uA at full d, so the gate line falls at up to 0.25 V/us

* ground the idle comparator
* The switches open below the mirror copies, which then hold their own nodes at vdd. These
* tie the nodes beneath them to vss, so that no node of the released start-up floats.
xmrs s released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrc cm released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrm m released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrw w released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmru u released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrt cu released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrr r released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrn g released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
cw_s s vss 2f
cw_cm cm vss 2f
cw_m m vss 2f
cw_u u vss 2f
cw_w w vss 2f
cw_cu cu vss 2f
cw_r r vss 2f
cw_k k vss 2f
cw_z z vss 2f
cw_released released vss 2f
cw_kick kick vss 2f
cw_ready ready vss 2f
cw_kx kx vss 2f
cw_d d vss 2f

.ends bandgap_startup
