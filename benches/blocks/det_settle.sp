* detector string settling from an enable step
.param tstep=10u

Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vss vss 0 0

Xbias vn vp vddio vss bias_divider

Ven en_step 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
Vhold en_source en_step 0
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

* settled taps from an operating point with EN held high
alter vhold dc=1.8
op
alter vhold dc=0
set final_high = $&v(tap_high)
set final_low = $&v(tap_low)
let high_1mv = v(tap_high) - 1m
let low_1mv = v(tap_low) - 1m
let high_5mv = v(tap_high) - 5m
let low_5mv = v(tap_low) - 5m
set high_1mv = $&high_1mv
set low_1mv = $&low_1mv
set high_5mv = $&high_5mv
set low_5mv = $&low_5mv
save v(tap_high) v(tap_low) v(en)
tran 10n 100m 0 20u
meas tran start when v(en)=0.9 rise=1
meas tran high_t1 when v(tap_high)=$high_1mv rise=1
meas tran low_t1 when v(tap_low)=$low_1mv rise=1
meas tran high_t5 when v(tap_high)=$high_5mv rise=1
meas tran low_t5 when v(tap_low)=$low_5mv rise=1
let settle_1mv = (max(high_t1, low_t1) - start)*1e6
let settle_5mv = (max(high_t5, low_t5) - start)*1e6
echo "settle_1mv = $&settle_1mv"
echo "settle_5mv = $&settle_5mv"
echo "tap_high = $final_high"
echo "tap_low = $final_low"
.endc
.end
