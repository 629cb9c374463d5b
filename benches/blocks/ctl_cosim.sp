controller under d_cosim with bridged inputs and buffered outputs

vdd vdd 0 {vdd}
vss vss 0 0

* clock, reset and comparator levels
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vdd})
rrst rst_source rst_n 1k
vlow low_source 0 {vdd}
rlow low_source above_low_boundary 1k
vhigh high_source 0 0
rhigh high_source above_high_boundary 1k

* ring outputs at 130 MHz and 110 MHz
vring_n ring_n_source 0 pulse(0 {vdd} 1.3n 100p 100p 3.746n 7.692n)
rring_n ring_n_source ring_n 200
vring_p ring_p_source 0 pulse(0 {vdd} 2.9n 100p 100p 4.445n 9.091n)
rring_p ring_p_source ring_p 200

* controller input pins
cclk clk 0 2f
crst rst_n 0 2f
cring_n ring_n 0 2f
cring_p ring_p 0 2f
clow above_low_boundary 0 2f
chigh above_high_boundary 0 2f

acontrol_in [clk rst_n ring_n ring_p above_low_boundary above_high_boundary]
+ [clk_d rst_n_d ring_n_d ring_p_d above_low_d above_high_d] control_in
.model control_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

* the first port is the most significant bit of each vector, and the wrapper sends
* string_enable, ncode2 and pcode2 inverted so that the operating point is the reset state
acontroller [above_high_d above_low_d ring_p_d ring_n_d rst_n_d clk_d]
+ [compare_select_d done_d output_enable_d ~pcode2_d pcode1_d pcode0_d ~ncode2_d ncode1_d ncode0_d
+ compare_clock_d ring_enable_d ~string_enable_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=100p

acontrol_out [string_enable_d ring_enable_d compare_clock_d ncode0_d ncode1_d ncode2_d
+ pcode0_d pcode1_d pcode2_d output_enable_d done_d compare_select_d]
+ [string_enable_raw ring_enable_raw compare_clock_raw ncode0_raw ncode1_raw ncode2_raw
+ pcode0_raw pcode1_raw pcode2_raw output_enable_raw done_raw compare_select_raw] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* output buffers and their loads
xstring_enable string_enable_raw vss vss vdd vdd string_enable sky130_fd_sc_hd__buf_2
xring_enable ring_enable_raw vss vss vdd vdd ring_enable sky130_fd_sc_hd__buf_2
xcompare_clock compare_clock_raw vss vss vdd vdd compare_clock sky130_fd_sc_hd__buf_2
xcompare_select compare_select_raw vss vss vdd vdd compare_select sky130_fd_sc_hd__buf_2
xncode0 ncode0_raw vss vss vdd vdd ncode0 sky130_fd_sc_hd__buf_2
xncode1 ncode1_raw vss vss vdd vdd ncode1 sky130_fd_sc_hd__buf_2
xncode2 ncode2_raw vss vss vdd vdd ncode2 sky130_fd_sc_hd__buf_2
xpcode0 pcode0_raw vss vss vdd vdd pcode0 sky130_fd_sc_hd__buf_2
xpcode1 pcode1_raw vss vss vdd vdd pcode1 sky130_fd_sc_hd__buf_2
xpcode2 pcode2_raw vss vss vdd vdd pcode2 sky130_fd_sc_hd__buf_2
xoutput_enable output_enable_raw vss vss vdd vdd output_enable sky130_fd_sc_hd__buf_2
xdone done_raw vss vss vdd vdd done sky130_fd_sc_hd__buf_2
cstring_enable string_enable 0 10f
cring_enable ring_enable 0 10f
ccompare_clock compare_clock 0 10f
ccompare_select compare_select 0 10f
cncode0 ncode0 0 10f
cncode1 ncode1 0 10f
cncode2 ncode2 0 10f
cpcode0 pcode0 0 10f
cpcode1 pcode1 0 10f
cpcode2 pcode2 0 10f
coutput_enable output_enable 0 10f
cdone done 0 10f

.control
set num_threads=1
save vdd rst_n string_enable ring_enable compare_clock compare_select output_enable done
+ ncode0 ncode1 ncode2 pcode0 pcode1 pcode2
tran 50p 2.0u
let string_enable_at_start = v(string_enable)[0]
let last = length(time) - 1
let half = 0.5*v(vdd)[last]
meas tran release when v(rst_n)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran select_rise when v(compare_select)=$&half rise=1
meas tran select_fall when v(compare_select)=$&half fall=1
meas tran second_strobe when v(compare_clock)=$&half rise=2
let settle_time = (second_strobe - select_rise)*1e9
let calibration_time = (done_rise - release)*1e6
let ncode = 4*(v(ncode2)[last] gt half) + 2*(v(ncode1)[last] gt half) + (v(ncode0)[last] gt half)
let pcode = 4*(v(pcode2)[last] gt half) + 2*(v(pcode1)[last] gt half) + (v(pcode0)[last] gt half)
print string_enable_at_start ncode pcode calibration_time settle_time
.endc

.end
