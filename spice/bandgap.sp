* Bandgap reference with trim

.include bandgap_core.sp
.include bandgap_opamp.sp
.include bandgap_startup.sp
.include tap_string.sp
.include trim_mux.sp

* The loop amplifier's output is a port of its own, so that a testbench can
* break the loop with a probe. The bandgap cell below closes the loop.
.subckt bandgap_loop vdd vss trim0 trim1 trim2 trim3 trim4 vtap vbp amp ready

* mirror legs
xm1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 240 um2, 0.36% current sigma at gm/ID 9.4, 2.2 uA a leg
xm2 b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 t31 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; third leg feeds the string top

* core, loop amplifier and start-up
xcore a b ta tb vss bandgap_core
xamp tb ta amp o1 vdd vss bandgap_opamp
xstart vbp a o1 ready vdd vss bandgap_startup

* gate-line and string-top filters
xcg vdd vbp sky130_fd_pr__cap_mim_m3_1 w=100 l=100  ; 20 pF: holds the mirror Vgs against vdd ripple above the loop crossover
xct t31 vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80  ; 12.9 pF, string-top pole near 60 kHz; 20 pF slowed the start-up, and the tap filter rejects the band above

* trim string and tap select
xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss tap_string
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 trim0 trim1 trim2 trim3 trim4 vtap vdd vss trim_mux

* wire load
cw_a a vss 5f
cw_b b vss 5f
cw_ta ta vss 5f
cw_tb tb vss 5f
cw_o1 o1 vss 5f
cw_vbp vbp vss 10f

.ends bandgap_loop

.subckt bandgap vdd vss trim0 trim1 trim2 trim3 trim4 vtap vbp ready
xloop vdd vss trim0 trim1 trim2 trim3 trim4 vtap vbp vbp ready bandgap_loop
.ends bandgap
