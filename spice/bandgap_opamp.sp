* Bandgap op-amp

.subckt bandgap_opamp inp inn out o1 vdd vss

* tail, biased from the gate line
xm5 cs out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 0.4 of a mirror leg, 0.9 uA

* input pair
xm1 mir inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=20 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58  ; 2600 um2: 0.21 mV sigma a device at 10.9 mV um; lvt, 0.42 V inputs at ss -40 C
* xm2 is 0.1% wider than xm1, for a systematic offset of +16 to +75 uV (tb above ta) at every
* corner and crossing. With that sign a core whose pnp are both off is driven up to its working
* state, so a die without mismatch has no DC solution but the working and the dead state. A
* mismatch offset of the other sign, at 0.32 mV sigma, can still park the core with both pnp off.
xm2 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=130.12 l=20 nf=1 ad=37.73 as=37.73 pd=260.82 ps=260.82  ; well on vdd lifts cs

* degenerated NMOS load
* The lvt load at W/L 3 (gm/ID 24) holds mir about 0.12 V below a standard-Vt load, so the pair
* keeps 0.22 V or more of Vsd where fast PMOS meets slow NMOS at 85 C.
xm3 mir mir sa vss sky130_fd_pr__nfet_01v8_lvt w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 300 um2 at 5.5 mV um, degenerated to 0.43 of the pair's gm
xm4 o1 mir sb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrsa_1 sa rsa_1 vss sky130_fd_pr__res_high_po w=1.41 l=105  ; 8 x 24.5 kOhm, 88 mV at 0.45 uA
xrsa_2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_4 rsa_3 rsa_4 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_5 rsa_4 rsa_5 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_6 rsa_5 rsa_6 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_7 rsa_6 rsa_7 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsa_8 rsa_7 vss vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_1 sb rsb_1 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_4 rsb_3 rsb_4 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_5 rsb_4 rsb_5 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_6 rsb_5 rsb_6 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_7 rsb_6 rsb_7 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsb_8 rsb_7 vss vss sky130_fd_pr__res_high_po w=1.41 l=105

* second stage into the gate line; o1 is a port so that the start-up kick can drive it
xm6 out o1 sc vss sky130_fd_pr__nfet_01v8_lvt w=60 l=10 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; twice the load with half its degeneration: o1 sits at mir, no systematic offset
xrsc_1 sc rsc_1 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsc_2 rsc_1 rsc_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsc_3 rsc_2 rsc_3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsc_4 rsc_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=105
xm7 out out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode load, mirror type and L, 0.9 uA

* Miller compensation with nulling resistor
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=60 l=60  ; 7.2 pF, loop crossover near 30 kHz
xrz_1 z rz_1 vss sky130_fd_pr__res_high_po w=1.41 l=105  ; 16 x 24.5 kOhm: left-half-plane zero near the gate-line pole
xrz_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_4 rz_3 rz_4 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_5 rz_4 rz_5 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_6 rz_5 rz_6 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_7 rz_6 rz_7 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_8 rz_7 rz_8 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_9 rz_8 rz_9 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_10 rz_9 rz_10 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_11 rz_10 rz_11 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_12 rz_11 rz_12 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_13 rz_12 rz_13 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_14 rz_13 rz_14 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_15 rz_14 rz_15 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_16 rz_15 out vss sky130_fd_pr__res_high_po w=1.41 l=105

* wire load
cw_cs cs vss 5f
cw_mir mir vss 5f
cw_z z vss 5f

.ends bandgap_opamp
