* Unity-gain output buffer

* The op-amp keeps its inverting input as a port, so that a testbench can
* break the loop with a probe. The buffer cell below closes the loop.
.subckt buffer_opamp inp inn out vbp vdd vss

* bias from the bandgap gate line
xmb1 nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; half a mirror leg, 1.1 uA, light gate load on vbp
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode, long, so that its noise current is low
xmb3 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1:1 into the local PMOS line
xmb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; local unit, gm/ID 12 at 1.1 uA

* filter the local PMOS line
* The bias branch's noise reaches V_i through the tail and the output stage, 14 times over in
* the output stage, so the gates of both see it through a pole near 100 kHz. A slower pole
* lets the tail switch on after the tap has settled, and the pair's gates then kick the tap.
xrpb pb pbf vss sky130_fd_pr__res_high_po w=0.35 l=250  ; 250 kOhm
xcpb pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF to vdd, so that the gates still follow the supply

* input pair with mirror load
* The pair's gates couple the tail into the input node. The tap filter's capacitor holds that
* pole well below the crossover, so the input must always see a capacitive source.
xmt tail pbf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2  ; two units, 2.2 uA, Vsd 0.40 V at ss_cold with 0.53 V in
xm1 x inn tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=10 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  ; 1200 um2 for 0.4 mV pair sigma (lvt AVt 11 mV um), lvt for ss_cold headroom
xm2 y inp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=10 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  ; matched to xm1
xm3 x x sx vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 800 um2 at 5.5 mV um; lvt, so that x stays 0.2 V below the tail where fast PMOS meets slow NMOS at 85 C
xm4 y x sy vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to xm3
* The wide resistors also give sx and sy tens of fF of body capacitance. A narrow one leaves
* too little beside the loads' source charge, and the start-up transient then rings
* point to point on these nodes and stalls.
xrs3 sx vss vss sky130_fd_pr__res_high_po w=2.85 l=235  ; 27 kOhm, degenerates the loads for less noise at 30 mV of headroom
xrs4 sy vss vss sky130_fd_pr__res_high_po w=2.85 l=235  ; matched to xrs3, 0.08% sigma

* second stage
xm6 out y vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; lvt like the loads, so that y tracks x within 40 mV; wide for gm
xm7 out pbf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=14  ; 14 units, 15.7 uA, gm/ID 12

* Miller compensation with nulling resistor
xrz y nz vss sky130_fd_pr__res_high_po w=0.69 l=25  ; 12.4 kOhm, zero near 0.8 MHz, five times the crossover
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=88 l=88  ; 15.5 pF, crossover near 160 kHz, large so that the first stage integrates little noise

* wire load
cw_nb nb vss 5f
cw_pb pb vss 5f
cw_pbf pbf vss 5f
cw_tail tail vss 5f
cw_x x vss 5f
cw_sx sx vss 2f
cw_sy sy vss 2f
cw_y y vss 5f
cw_nz nz vss 5f

.ends buffer_opamp

.subckt buffer inp out vbp vdd vss
xopamp inp out out vbp vdd vss buffer_opamp
.ends buffer
