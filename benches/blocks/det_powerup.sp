* detector terminal voltages through power-up, 10 us ramps in either order
.param vddio_first=1 enable_high=0
.param vdd_start={vddio_first ? 20u : 1u}
.param vddio_start={vddio_first ? 1u : 20u}

Vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+10u} {vdd})
Vddio vddio 0 pwl(0 0 {vddio_start} 0 {vddio_start+10u} {vddio})
Vss vss 0 0

Xbias vn vp vddio vss bias_divider

* EN follows VDD when held high through reset
Ben en_source 0 v={enable_high*v(vdd)}
Ren en_source en_in 1k
Xenable en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xdet en vn vp tap_high tap_low vdd vddio vss vddio_detector

Vref ref_source 0 1.5
Rref ref_source vref 10k
Xclock vss vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xdivider en vdd_tap_low vdd_tap_high vdd vss vdd_divider
Xselect vss tap_low tap_high vdd_tap_low vdd_tap_high compare_low compare_high vdd vss compare_select
Xhigh clk compare_high vref high_p high_n vdd vss strongarm
Xlow clk compare_low vref low_p low_n vdd vss strongarm
Xload_high high_p vss vss vdd vdd above_high sky130_fd_sc_hd__buf_2
Xload_low low_p vss vss vdd vdd above_low sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 1n 35u 0 5n
write det_powerup.raw
meas tran switch_gate_mid find v(xdet.shift_out_a) at=15u
meas tran tap_low_mid find v(tap_low) at=15u
meas tran switch_gate_end find v(xdet.shift_out_a) at=35u
meas tran tap_low_end find v(tap_low) at=35u
.endc
.end
