* vddio and vdd class boundaries from clocked compares through the input switches


Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vss vss 0 0

Xbias vn vp vddio vss bias_divider

Ven en_source 0 {vdd}
Ren en_source en_in 1k
Xenable en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xdet en vn vp tap_high tap_low vdd vddio vss vddio_detector
Xdivider en vdd_tap_low vdd_tap_high vdd vss vdd_divider

Vsel sel_source 0 0
Rsel sel_source sel_in 1k
Xselect_buf sel_in vss vss vdd vdd select sky130_fd_sc_hd__buf_2
Xselect select tap_low tap_high vdd_tap_low vdd_tap_high compare_low compare_high vdd vss compare_select

Vref ref_source 0 1.5
Rref ref_source vref 10k

* one compare strobe
Vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
.options klu
Rclk clk_source clk_in 1k
Xclock clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

Xlow clk compare_low vref low_p low_n vdd vss strongarm
Xhigh clk compare_high vref high_p high_n vdd vss strongarm
Xload_low low_p vss vss vdd vdd above_low_boundary sky130_fd_sc_hd__buf_2
Xload_high high_p vss vss vdd vdd above_high_boundary sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(above_low_boundary) v(above_high_boundary) v(tap_low) v(tap_high) v(vdd_tap_low) v(vdd_tap_high) v(vref) v(vdd) v(vddio)
op
let supply = v(vdd)
let io_start = v(vddio)
set supply = $&supply
set io_start = $&io_start
setplot const

* vddio: clocked bisection, 8 steps over 0.7 V each
set below = 2.8
set above = 3.5
let step = 0
while step < 8
  let trial = ($below + $above)/2
  set trial = $&trial
  alter vddio dc = $trial
  tran 10p 14n 0 100p
  meas tran decision find v(above_low_boundary) at=13.5n
  if decision > $supply/2
    set above = $trial
  else
    set below = $trial
  end
  let step = step + 1
end
let low_boundary = ($below + $above)/2
set low_boundary = $&low_boundary

set below = 3.2
set above = 3.9
let step = 0
while step < 8
  let trial = ($below + $above)/2
  set trial = $&trial
  alter vddio dc = $trial
  tran 10p 14n 0 100p
  meas tran decision find v(above_high_boundary) at=13.5n
  if decision > $supply/2
    set above = $trial
  else
    set below = $trial
  end
  let step = step + 1
end
let high_boundary = ($below + $above)/2
set high_boundary = $&high_boundary

* vdd: the comparators on the divider taps, every supply moved together, 8 steps over 0.4 V
alter vddio dc = $io_start
alter vsel dc = $supply
set below = 1.55
set above = 1.95
let step = 0
while step < 8
  let trial = ($below + $above)/2
  set trial = $&trial
  alter vdd dc = $trial
  alter ven dc = $trial
  alter vsel dc = $trial
  alter @vclk[pwl] = [ 0 0 5n 0 5.1n $trial 10n $trial 10.1n 0 ]
  tran 10p 14n 0 100p
  meas tran decision find v(above_low_boundary) at=13.5n
  if decision > $trial/2
    set above = $trial
  else
    set below = $trial
  end
  let step = step + 1
end
let vdd_low_boundary = ($below + $above)/2
set vdd_low_boundary = $&vdd_low_boundary

set below = 1.65
set above = 2.05
let step = 0
while step < 8
  let trial = ($below + $above)/2
  set trial = $&trial
  alter vdd dc = $trial
  alter ven dc = $trial
  alter vsel dc = $trial
  alter @vclk[pwl] = [ 0 0 5n 0 5.1n $trial 10n $trial 10.1n 0 ]
  tran 10p 14n 0 100p
  meas tran decision find v(above_high_boundary) at=13.5n
  if decision > $trial/2
    set above = $trial
  else
    set below = $trial
  end
  let step = step + 1
end
let vdd_high_boundary = ($below + $above)/2
set vdd_high_boundary = $&vdd_high_boundary

echo "low_boundary = $low_boundary"
echo "high_boundary = $high_boundary"
echo "vdd_low_boundary = $vdd_low_boundary"
echo "vdd_high_boundary = $vdd_high_boundary"
.endc
.end
