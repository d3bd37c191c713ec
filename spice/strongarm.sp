* StrongARM comparator with NOR latch

.subckt strongarm inp inn clk clear outp outn vdd vss

* clock inversion for the tail and the reset switches
xclock clk vss vss vdd vdd clock_b sky130_fd_sc_hd__inv_2

* tail
xtail common clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak tail, so the pair integrates for a few ns before the latch fires

* input pair
xinput_p drain_n inp common vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 20 um2, 3.4 mV comparator sigma with the latch, divided by the preamp gain
xinput_n drain_p inn common vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; lvt, the inputs sit near 0.6 V

* cross-coupled latch
xlatch_pn decide_n decide_p drain_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt, conducts with its source near 1 V at ss cold; 8 um2 for its offset share
xlatch_pp decide_p decide_n drain_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_nn decide_n decide_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 4 um2 keeps its offset share small after the pair gain
xlatch_np decide_p decide_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset low while clk is low
xreset_common common clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, keeps the tail node from floating
xreset_dn drain_n clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, 500 ns to reset
xreset_dp drain_p clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n decide_n clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p decide_p clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers keep the latch state off the decision nodes
xbuffer_n decide_n vss vss vdd vdd buffered_n sky130_fd_sc_hd__buf_1
xbuffer_p decide_p vss vss vdd vdd buffered_p sky130_fd_sc_hd__buf_1

* NOR latch, holds while both decision nodes are reset low
* clear forces both outputs low while the self-test is off. Without it the latch powers up in
* an undefined state, and a symmetric operating point leaves it mid-level drawing 12 uA.
xnor_p buffered_n outn clear vss vss vdd vdd outp sky130_fd_sc_hd__nor3_1
xnor_n buffered_p outp clear vss vss vdd vdd outn sky130_fd_sc_hd__nor3_1

* wire loads
cw_common common vss 5f
cw_drain_n drain_n vss 2f
cw_drain_p drain_p vss 2f
cw_decide_n decide_n vss 2f
cw_decide_p decide_p vss 2f
cw_buffered_n buffered_n vss 2f
cw_buffered_p buffered_p vss 2f

.ends strongarm
