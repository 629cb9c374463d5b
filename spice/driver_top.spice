* jarrah-drive top level: calibration blocks, controller and driver core
.subckt driver_top PAD DIN CLK RST_N VREF DONE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 VDD VDDIO VSS

* cascode bias
xbias vn vp VDDIO VSS bias_divider

* driver core
xcore DIN output_enable NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 vn vp vps PAD VDD VDDIO VSS driver_core

* process detectors
xring_n ring_enable ring_n_out VDD VSS ring_n
xring_p ring_enable ring_p_out VDD VSS ring_p
xring_n_buf ring_n_out VSS VSS VDD VDD ring_n_clock sky130_fd_sc_hd__buf_2
xring_p_buf ring_p_out VSS VSS VDD VDD ring_p_clock sky130_fd_sc_hd__buf_2

* vddio and vdd classes, compared in turn on the same two comparators
xstring string_enable vn vp tap_high_boundary tap_low_boundary VDD VDDIO VSS vddio_detector
xdivider string_enable vdd_tap_low vdd_tap_high VDD VSS vdd_divider
xselect compare_select tap_low_boundary tap_high_boundary vdd_tap_low vdd_tap_high compare_low compare_high VDD VSS compare_select
xcompare_low compare_clock compare_low VREF low_out low_out_n VDD VSS strongarm
xcompare_high compare_clock compare_high VREF high_out high_out_n VDD VSS strongarm
xlow_buf low_out VSS VSS VDD VDD above_low_boundary sky130_fd_sc_hd__buf_2
xhigh_buf high_out VSS VSS VDD VDD above_high_boundary sky130_fd_sc_hd__buf_2

* controller under d_cosim; each bridge delay is set, since xspice defaults to 1 ns
acontrol_in [CLK RST_N ring_n_clock ring_p_clock above_low_boundary above_high_boundary]
+ [d_clk d_rst_n d_ring_n d_ring_p d_above_low d_above_high] control_in
.model control_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* the first port is the vector's top bit; string_enable, ncode2 and pcode2 cross inverted,
* so that the operating point, taken before icarus runs, is the reset state
acontrol [d_above_high d_above_low d_ring_p d_ring_n d_rst_n d_clk]
+ [d_compare_select d_done d_output_enable ~d_pcode2 d_pcode1 d_pcode0 ~d_ncode2 d_ncode1 d_ncode0
+ d_compare_clock d_ring_enable ~d_string_enable] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=100p

acontrol_out [d_string_enable d_ring_enable d_compare_clock d_ncode0 d_ncode1 d_ncode2 d_pcode0 d_pcode1 d_pcode2 d_output_enable d_done d_compare_select]
+ [string_enable_raw ring_enable_raw compare_clock_raw ncode0_raw ncode1_raw ncode2_raw pcode0_raw pcode1_raw pcode2_raw output_enable_raw done_raw compare_select_raw]
+ control_out
.model control_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* controller output buffers
xstring_enable_buf string_enable_raw VSS VSS VDD VDD string_enable sky130_fd_sc_hd__buf_2
xring_enable_buf ring_enable_raw VSS VSS VDD VDD ring_enable sky130_fd_sc_hd__buf_2
xcompare_clock_buf compare_clock_raw VSS VSS VDD VDD compare_clock sky130_fd_sc_hd__buf_2
xcompare_select_buf compare_select_raw VSS VSS VDD VDD compare_select sky130_fd_sc_hd__buf_2
xncode0_buf ncode0_raw VSS VSS VDD VDD NCODE0 sky130_fd_sc_hd__buf_2
xncode1_buf ncode1_raw VSS VSS VDD VDD NCODE1 sky130_fd_sc_hd__buf_2
xncode2_buf ncode2_raw VSS VSS VDD VDD NCODE2 sky130_fd_sc_hd__buf_2
xpcode0_buf pcode0_raw VSS VSS VDD VDD PCODE0 sky130_fd_sc_hd__buf_2
xpcode1_buf pcode1_raw VSS VSS VDD VDD PCODE1 sky130_fd_sc_hd__buf_2
xpcode2_buf pcode2_raw VSS VSS VDD VDD PCODE2 sky130_fd_sc_hd__buf_2
xoutput_enable_buf output_enable_raw VSS VSS VDD VDD output_enable sky130_fd_sc_hd__buf_2
xdone_buf done_raw VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

* wire loads between blocks, estimated from a floorplan of about 300 by 200 um
cw_vn vn VSS 40f
cw_vp vp VSS 40f
cw_tap_high tap_high_boundary VSS 10f
cw_tap_low tap_low_boundary VSS 10f
cw_vdd_tap_high vdd_tap_high VSS 10f
cw_vdd_tap_low vdd_tap_low VSS 10f
cw_compare_high compare_high VSS 10f
cw_compare_low compare_low VSS 10f
cw_ring_n ring_n_out VSS 15f
cw_ring_p ring_p_out VSS 15f
cw_low low_out VSS 10f
cw_high high_out VSS 10f
cw_string_enable string_enable VSS 20f
cw_ring_enable ring_enable VSS 30f
cw_compare_clock compare_clock VSS 30f
cw_compare_select compare_select VSS 30f
cw_output_enable output_enable VSS 30f
cw_ncode0 NCODE0 VSS 30f
cw_ncode1 NCODE1 VSS 30f
cw_ncode2 NCODE2 VSS 30f
cw_pcode0 PCODE0 VSS 30f
cw_pcode1 PCODE1 VSS 30f
cw_pcode2 PCODE2 VSS 30f
.ends driver_top
