* Bandgap op-amp

.subckt bandgap_opamp inp inn out o1 vdd vss

* tail, biased from the gate line
* The tail and the second stage both hang on out, and with o1 following mir their bias loop has a
* gain of exactly one when the tail matches the diode load. The resistor takes that loop to about
* 0.86 at tt, because above one the loop probe sees an unstable pole (fs section, 85 C, 1.62 V).
xm5 cs out st vdd sky130_fd_pr__pfet_01v8 w=11.2 l=12 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 0.9 uA with 22 mV across the resistor
xrst_1 vdd st vss sky130_fd_pr__res_high_po w=1.41 l=105  ; 24.5 kOhm

* input pair
xm1 mir inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=20 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58  ; 2600 um2: 0.21 mV sigma a device at 10.9 mV um; lvt, 0.42 V inputs at ss -40 C
* xm2 is 0.15% wider than xm1, for a systematic offset of +5 to +130 uV (tb above ta) at every
* corner and crossing. With that sign a core whose pnp are both off is driven up to its working
* state, so a die without mismatch has no DC solution but the working and the dead state. A
* mismatch offset of the other sign, at 0.32 mV sigma, can still park the core with both pnp off.
xm2 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=130.195 l=20 nf=1 ad=37.76 as=37.76 pd=260.97 ps=260.97  ; well on vdd lifts cs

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
xm6 out o1 sc vss sky130_fd_pr__nfet_01v8_lvt w=96 l=10 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58  ; three loads' width for 1.35 uA, o1 about 10 mV above mir
xrsc_1 sc rsc_1 vss sky130_fd_pr__res_high_po w=1.41 l=105  ; 3 x 24.5 kOhm, 99 mV
xrsc_2 rsc_1 rsc_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrsc_3 rsc_2 vss vss sky130_fd_pr__res_high_po w=1.41 l=105
xm7 out out vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; diode load, mirror type and L, 0.6 of a leg (1.35 uA)

* dominant pole at o1, shunted to vss
* o1 is referenced to vss through xm4 and xm6, so its capacitor returns to vss. A Miller capacitor
* to the gate line would carry vdd's slew into o1, because the gate line follows vdd.
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=78 l=78  ; 12.2 pF: crossover 21 to 46 kHz over corners and crossings; 16.2 pF slowed the start-up to 1.6% at 60 us, ss_cold
xrz_1 z rz_1 vss sky130_fd_pr__res_high_po w=1.41 l=105  ; 4 x 24.5 kOhm: zero near 130 kHz, 57 to 66 degrees of margin
xrz_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrz_4 rz_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=105

* wire load
cw_cs cs vss 5f
cw_mir mir vss 5f
cw_z z vss 5f

.ends bandgap_opamp
