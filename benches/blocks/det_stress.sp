* detector terminal voltages through both enable edges

Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vss vss 0 0

Xbias vn vp vddio vss bias_divider

Ven en_source 0 pwl(0 0 200n 0 200.1n {vdd} 2u {vdd} 2.0001u 0)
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
* a 100 ps ceiling gives the same stress as 20 ps at ff, in a quarter of the time
tran 10p 4u 0 100p
write det_stress.raw
meas tran tap_low_on find v(tap_low) at=1.99u
meas tran tap_low_off find v(tap_low) at=3.99u
meas tran top_off find v(xdet.string_top) at=3.99u
.endc
.end
