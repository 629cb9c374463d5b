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

* prbs7 from 1.5 us, written by benches/prbs7.py 1500 20 100 {vdd}
vdata data_source 0 pwl(
+ 0n 0 1620n 0 1620.1n {vdd} 1640n {vdd} 1640.1n 0 1740n 0
+ 1740.1n {vdd} 1780n {vdd} 1780.1n 0 1860n 0 1860.1n {vdd} 1880n {vdd}
+ 1880.1n 0 1900n 0 1900.1n {vdd} 1920n {vdd} 1920.1n 0 1980n 0
+ 1980.1n {vdd} 2060n {vdd} 2060.1n 0 2100n 0 2100.1n {vdd} 2120n {vdd}
+ 2120.1n 0 2180n 0 2180.1n {vdd} 2200n {vdd} 2200.1n 0 2220n 0
+ 2220.1n {vdd} 2260n {vdd} 2260.1n 0 2300n 0 2300.1n {vdd} 2360n {vdd}
+ 2360.1n 0 2380n 0 2380.1n {vdd} 2400n {vdd} 2400.1n 0 2420n 0
+ 2420.1n {vdd} 2440n {vdd} 2440.1n 0 2480n 0 2480.1n {vdd} 2580n {vdd}
+ 2580.1n 0 2600n 0 2600.1n {vdd} 2620n {vdd} 2620.1n 0 2700n 0
+ 2700.1n {vdd} 2760n {vdd} 2760.1n 0 2820n 0 2820.1n {vdd} 2840n {vdd}
+ 2840.1n 0 2880n 0 2880.1n {vdd} 2900n {vdd} 2900.1n 0 2940n 0
+ 2940.1n {vdd} 2980n {vdd} 2980.1n 0 3000n 0 3000.1n {vdd} 3040n {vdd}
+ 3040.1n 0 3060n 0 3060.1n {vdd} 3080n {vdd} 3080.1n 0 3100n 0
+ 3100.1n {vdd} 3140n {vdd} 3140.1n 0 3160n 0 3160.1n {vdd} 3240n {vdd}
+ 3240.1n 0 3260n 0 3260.1n {vdd} 3300n {vdd} 3300.1n 0 3360n 0
+ 3360.1n {vdd} 3400n {vdd} 3400.1n 0 3420n 0 3420.1n {vdd} 3440n {vdd}
+ 3440.1n 0 3480n 0 3480.1n {vdd} 3500n {vdd} 3500.1n 0 3520n 0
+ 3520.1n {vdd} 3580n {vdd} 3580.1n 0 3600n 0 3600.1n {vdd} 3660n {vdd}
+ 3660.1n 0 3700n 0 3700.1n {vdd} 3740n {vdd} 3740.1n 0 3780n 0
+ 3780.1n {vdd} 3800n {vdd} 3800.1n 0 3820n 0 3820.1n {vdd} 3840n {vdd}
+ 3840.1n 0 3860n 0 3860.1n {vdd} 3880n {vdd} 3880.1n 0 3900n 0
+ 3900.1n {vdd}
+ )

.tran 50p 4100n
.control
set num_threads=1
run
write driver.raw
.endc
.end
