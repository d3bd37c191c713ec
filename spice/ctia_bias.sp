* CTIA bias reference

.include bandgap.sp
.include tap_filter.sp
.include buffer.sp
.include output_mux.sp
.include preamp.sp
.include strongarm.sp

.subckt ctia_bias vdd vss vi vim trim0 trim1 trim2 trim3 trim4 test_pad vth_hi vth_lo clk rst_n st_start st_done st_pass

* reference, tap filter and output buffers
xbg vdd vss trim0 trim1 trim2 trim3 trim4 vtap vbp ready bandgap
xfilter vtap filtered ready vbp vdd vss tap_filter
xbuf_vi filtered vi vbp vdd vss buffer
xbuf_vim filtered vim vbp vdd vss buffer

* test mux onto the pad
xmux vi vim sel_vi sel_vi_b sel_vim sel_vim_b test_pad vdd vss output_mux

* comparator window
xpre_hi test_pad vth_hi pre_hi_p pre_hi_n en en_b vbp vdd vss preamp
xpre_lo vth_lo test_pad pre_lo_p pre_lo_n en en_b vbp vdd vss preamp
xcmp_hi pre_hi_p pre_hi_n cmp_clk en_b hi_flag hi_flag_b vdd vss strongarm
xcmp_lo pre_lo_p pre_lo_n cmp_clk en_b lo_flag lo_flag_b vdd vss strongarm
xclk_gate clk sample vss vss vdd vdd cmp_clk sky130_fd_sc_hd__and2_1

* sequencer through d_cosim
* The sequencer is compiled by Verilator, because an Icarus model cannot run a second analysis
* in the same ngspice process and every trim search runs several.
* d_cosim fills each vector from its most significant bit, so both lists run down to bit 0.
* The co-simulator cannot step back when the analog solver rejects a timestep, so its input events
* are kept out of the busy moments. It sees each clock edge 100 ns late, after the decisions have
* settled, and each flag 200 ns after its decision. A flag is still sampled at the clock edge after it.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100n fall_delay=100n)
.model seq_flag adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=200n fall_delay=200n)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="$ROOT/build/rtl/selftest_cosim.so"
aseq_flags [lo_flag hi_flag] [d_lo_flag d_hi_flag] seq_flag
aseq_inputs [st_start rst_n clk] [d_start d_rst_n d_clk] seq_in
aseq [d_lo_flag d_hi_flag d_start d_rst_n d_clk] [d_sample d_pass d_done d_sel_vim d_sel_vi d_en] seq_logic
aseq_outputs [d_en d_sel_vi d_sel_vim d_done d_pass d_sample] [en_bridge sel_vi_bridge sel_vim_bridge done_bridge pass_bridge sample_bridge] seq_out

* kit inverters give the bridged signals real edges
xinv_en_b en_bridge vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xinv_en en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xinv_sel_vi_b sel_vi_bridge vss vss vdd vdd sel_vi_b sky130_fd_sc_hd__inv_1
xinv_sel_vi sel_vi_b vss vss vdd vdd sel_vi sky130_fd_sc_hd__inv_1
xinv_sel_vim_b sel_vim_bridge vss vss vdd vdd sel_vim_b sky130_fd_sc_hd__inv_1
xinv_sel_vim sel_vim_b vss vss vdd vdd sel_vim sky130_fd_sc_hd__inv_1
xinv_done_b done_bridge vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xinv_done done_b vss vss vdd vdd st_done sky130_fd_sc_hd__inv_4
xinv_pass_b pass_bridge vss vss vdd vdd pass_b sky130_fd_sc_hd__inv_1
xinv_pass pass_b vss vss vdd vdd st_pass sky130_fd_sc_hd__inv_4
xinv_sample_b sample_bridge vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
xinv_sample sample_b vss vss vdd vdd sample sky130_fd_sc_hd__inv_1

* wire load
cw_vtap vtap vss 10f
cw_filtered filtered vss 20f
cw_ready ready vss 10f
cw_vbp vbp vss 50f
cw_en en vss 10f
cw_cmp_clk cmp_clk vss 10f

.ends ctia_bias
