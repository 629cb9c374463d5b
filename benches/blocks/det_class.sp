* vddio and vdd class compares through the input switches, as the controller sequences them
.param tcompare=100n tselect=140n tsecond=340n tend=380n

Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vss vss 0 0

Xbias vn vp vddio vss bias_divider

* string and divider enable, high from the operating point as through reset
Ven en_source 0 pwl(0 {vdd} {tend} {vdd} {tend+100p} 0)
Ren en_source en_in 1k
Xenable en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xdet en vn vp tap_high tap_low vdd vddio vss vddio_detector
Xdivider en vdd_tap_low vdd_tap_high vdd vss vdd_divider

* select rises one cycle after the first strobe ends, and the second strobe follows 10 cycles later, as in the controller
Vsel sel_source 0 pwl(0 0 {tselect} 0 {tselect+100p} {vdd} {tend} {vdd} {tend+100p} 0)
Rsel sel_source sel_in 1k
Xselect_buf sel_in vss vss vdd vdd select sky130_fd_sc_hd__buf_2
Xselect select tap_low tap_high vdd_tap_low vdd_tap_high compare_low compare_high vdd vss compare_select

Vref ref_source 0 1.5
Rref ref_source vref 10k

* two 20 ns compare strobes
Vclk clk_source 0 pwl(0 0 {tcompare} 0 {tcompare+100p} {vdd} {tcompare+20n} {vdd} {tcompare+20.1n} 0
+ {tsecond} 0 {tsecond+100p} {vdd} {tsecond+20n} {vdd} {tsecond+20.1n} 0)
Rclk clk_source clk_in 1k
Xclock clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

Xlow clk compare_low vref low_p low_n vdd vss strongarm
Xhigh clk compare_high vref high_p high_n vdd vss strongarm
Xload_low low_p vss vss vdd vdd above_low_boundary sky130_fd_sc_hd__buf_2
Xload_high high_p vss vss vdd vdd above_high_boundary sky130_fd_sc_hd__buf_2
cw_tap_high tap_high vss 10f
cw_tap_low tap_low vss 10f

.control
set num_threads=1
save all
* solver time points only, with a step short enough for a 30 ps spike
tran 10p 600n 0 10p
write det_class.raw

let vdd_level = v(vdd)[0]
let half = vdd_level/2
meas tran tap_low_start find v(tap_low) at=90n
meas tran tap_high_start find v(tap_high) at=90n
meas tran tap_low_kick max v(tap_low) from=100n to=139n
meas tran tap_low_dip min v(tap_low) from=100n to=139n
meas tran tap_high_kick max v(tap_high) from=100n to=139n
meas tran tap_high_dip min v(tap_high) from=100n to=139n
meas tran tap_low_before find v(tap_low) at=139.5n
meas tran tap_high_before find v(tap_high) at=139.5n
meas tran tap_low_after find v(tap_low) at=141n
meas tran tap_high_after find v(tap_high) at=141n
meas tran tap_low_open find v(tap_low) at=330n
meas tran tap_high_open find v(tap_high) at=330n
meas tran vddio_low_decision find v(above_low_boundary) at=115n
meas tran vddio_high_decision find v(above_high_boundary) at=115n
meas tran vdd_low_decision find v(above_low_boundary) at=355n
meas tran vdd_high_decision find v(above_high_boundary) at=355n
meas tran divider_low find v(vdd_tap_low) at=339n
meas tran divider_high find v(vdd_tap_high) at=339n
meas tran input_low find v(compare_low) at=339n
meas tran input_high find v(compare_high) at=339n

let kick_mv = 1000*max(max(abs(tap_low_kick-tap_low_start), abs(tap_low_dip-tap_low_start)), max(abs(tap_high_kick-tap_high_start), abs(tap_high_dip-tap_high_start)))
let switch_kick_mv = 1000*max(abs(tap_low_after-tap_low_before), abs(tap_high_after-tap_high_before))
let open_shift_mv = 1000*max(abs(tap_low_open-tap_low_start), abs(tap_high_open-tap_high_start))
let settle_error_mv = 1000*max(abs(input_low-divider_low), abs(input_high-divider_high))
let vddio_class = (vddio_low_decision gt half) + (vddio_high_decision gt half)
let vdd_class = (vdd_low_decision gt half) + (vdd_high_decision gt half)
echo "kick_mv = $&kick_mv"
echo "switch_kick_mv = $&switch_kick_mv"
echo "open_shift_mv = $&open_shift_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "vddio_class = $&vddio_class"
echo "vdd_class = $&vdd_class"
echo "divider_low = $&divider_low"
echo "divider_high = $&divider_high"
.endc
.end
