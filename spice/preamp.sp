* Comparator preamplifier

.subckt preamp inp inn outp outn en en_b vbp vdd vss

* tail, always on
* The tail's current is steered rather than switched. A tail that turns off goes into triode with its
* drain at vdd and holds about 110 fC more gate charge, which it takes from the bandgap gate line.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same device as the bandgap mirror, copies its 2.2 uA

* steering into the pair or the dump
xsteer_pair common en_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; under 20 mV drop at 2.2 uA
xsteer_dump dump en tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same as xsteer_pair
xdump dump vss vss vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode within 0.2 V of common at every crossing, so the tail stays saturated at the same drain voltage

* input pair
xinput_p outn inp common vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=12 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58  ; 1920 um2 for 0.35 mV pair sigma with the kit's lvt mismatch
xinput_n outp inn common vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=12 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58  ; lvt keeps common near 1.3 V at ss cold, well on vdd

* resistor loads
* The bandgap current times a res_high_po load is a scaled bandgap voltage, so the outputs sit near
* 0.58 V at every corner and the pair keeps over 0.3 V of drain headroom where its common falls to 0.9 V.
xload_n outn vss vss sky130_fd_pr__res_high_po w=0.35 l=540  ; 545 kOhm, gain near 10, 0.14% sigma
xload_p outp vss vss sky130_fd_pr__res_high_po w=0.35 l=540

* output filters
* Each decision kicks the outputs through the StrongARM pair's gate, and the kick reaches test_pad through
* the pair's gate-drain capacitance. These hold it under 0.2 mV at ff_hot and leave the pole near 470 kHz.
xfilter_n outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF
xfilter_p outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads
cw_tail tail vss 2f
cw_dump dump vss 2f
cw_common common vss 5f
cw_outp outp vss 5f
cw_outn outn vss 5f

.ends preamp
