* input offset of both comparators by clocked bisection at a 1.5 V common mode

Vdd vdd 0 {vdd}
Vss vss 0 0

Vref ref_source 0 1.5
Rref ref_source vref 10k

* each comparator's own test input, through the divider's source impedance
Vlow low_source 0 1.5
Rlow low_source compare_low 25k
Vhigh high_source 0 1.5
Rhigh high_source compare_high 25k

* one compare strobe
Vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
Rclk clk_source clk_in 1k
Xclock clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

Xlow clk compare_low vref low_p low_n vdd vss strongarm
Xhigh clk compare_high vref high_p high_n vdd vss strongarm
Xload_low low_p vss vss vdd vdd above_low sky130_fd_sc_hd__buf_2
Xload_high high_p vss vss vdd vdd above_high sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(above_low) v(above_high) v(vdd)
op
let supply = v(vdd)
set supply = $&supply
setplot const

* both searches share each strobe, 10 steps over +-60 mV
set low_below = -0.06
set low_above = 0.06
set high_below = -0.06
set high_above = 0.06
let step = 0
while step < 10
  let low_trial = ($low_below + $low_above)/2
  let high_trial = ($high_below + $high_above)/2
  let low_level = 1.5 + low_trial
  let high_level = 1.5 + high_trial
  set low_trial = $&low_trial
  set high_trial = $&high_trial
  set low_level = $&low_level
  set high_level = $&high_level
  alter vlow dc = $low_level
  alter vhigh dc = $high_level
  tran 10p 14n
  meas tran low_decision find v(above_low) at=13.5n
  meas tran high_decision find v(above_high) at=13.5n
  if low_decision > $supply/2
    set low_above = $low_trial
  else
    set low_below = $low_trial
  end
  if high_decision > $supply/2
    set high_above = $high_trial
  else
    set high_below = $high_trial
  end
  let step = step + 1
end
let offset_low = 500*($low_below + $low_above)
let offset_high = 500*($high_below + $high_above)
echo "offset_low = $&offset_low"
echo "offset_high = $&offset_high"
.endc
.end
