jarrah-drive driver: calibration, then 127 bits of PRBS7 at 50 Mb/s into 20 pF
.include ../spice/driver_top.spice
.include ../spice/driver_core.spice
.include environment.spice
.include ../build/benches/driver_saves.spice
.save v(pad) v(din) v(rst_n) v(done) v(ncode0) v(ncode1) v(ncode2) v(pcode0) v(pcode1) v(pcode2)
.save v(xtop.above_low_boundary) v(xtop.above_high_boundary) i(vddio) i(vss)

.param clock_pulses=0

* supplies and reset release at 100 ns
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vss vss 0 0
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})

* prbs7 from 2.1 us, after the longest calibration that the specification allows; written by
* benches/prbs7.py 2100 20 100 {vdd}
vdata data_source 0 pwl(
+ 0n 0 2220n 0 2220.1n {vdd} 2240n {vdd} 2240.1n 0 2340n 0
+ 2340.1n {vdd} 2380n {vdd} 2380.1n 0 2460n 0 2460.1n {vdd} 2480n {vdd}
+ 2480.1n 0 2500n 0 2500.1n {vdd} 2520n {vdd} 2520.1n 0 2580n 0
+ 2580.1n {vdd} 2660n {vdd} 2660.1n 0 2700n 0 2700.1n {vdd} 2720n {vdd}
+ 2720.1n 0 2780n 0 2780.1n {vdd} 2800n {vdd} 2800.1n 0 2820n 0
+ 2820.1n {vdd} 2860n {vdd} 2860.1n 0 2900n 0 2900.1n {vdd} 2960n {vdd}
+ 2960.1n 0 2980n 0 2980.1n {vdd} 3000n {vdd} 3000.1n 0 3020n 0
+ 3020.1n {vdd} 3040n {vdd} 3040.1n 0 3080n 0 3080.1n {vdd} 3180n {vdd}
+ 3180.1n 0 3200n 0 3200.1n {vdd} 3220n {vdd} 3220.1n 0 3300n 0
+ 3300.1n {vdd} 3360n {vdd} 3360.1n 0 3420n 0 3420.1n {vdd} 3440n {vdd}
+ 3440.1n 0 3480n 0 3480.1n {vdd} 3500n {vdd} 3500.1n 0 3540n 0
+ 3540.1n {vdd} 3580n {vdd} 3580.1n 0 3600n 0 3600.1n {vdd} 3640n {vdd}
+ 3640.1n 0 3660n 0 3660.1n {vdd} 3680n {vdd} 3680.1n 0 3700n 0
+ 3700.1n {vdd} 3740n {vdd} 3740.1n 0 3760n 0 3760.1n {vdd} 3840n {vdd}
+ 3840.1n 0 3860n 0 3860.1n {vdd} 3900n {vdd} 3900.1n 0 3960n 0
+ 3960.1n {vdd} 4000n {vdd} 4000.1n 0 4020n 0 4020.1n {vdd} 4040n {vdd}
+ 4040.1n 0 4080n 0 4080.1n {vdd} 4100n {vdd} 4100.1n 0 4120n 0
+ 4120.1n {vdd} 4180n {vdd} 4180.1n 0 4200n 0 4200.1n {vdd} 4260n {vdd}
+ 4260.1n 0 4300n 0 4300.1n {vdd} 4340n {vdd} 4340.1n 0 4380n 0
+ 4380.1n {vdd} 4400n {vdd} 4400.1n 0 4420n 0 4420.1n {vdd} 4440n {vdd}
+ 4440.1n 0 4460n 0 4460.1n {vdd} 4480n {vdd} 4480.1n 0 4500n 0
+ 4500.1n {vdd}
+ )

* the step follows the edges; a 1 ns ceiling gives the same slews and stress as 50 ps in half the time
.options klu
.tran 50p 4700n 0 1n
.control
set num_threads=1
run
write driver.raw
.endc
.end
