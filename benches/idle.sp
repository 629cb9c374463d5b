jarrah-drive idle current: calibration, then the pad held high and held low for 120 us each
.include ../spice/driver_top.spice
.include ../spice/driver_core.spice
.include environment.spice
.include ../build/benches/idle_saves.spice
.save v(pad) i(vdd) i(vddio)

* the clock stops after calibration, since its edges only hold the solver's step short
.param clock_pulses=150

* supplies and reset release at 100 ns
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vss vss 0 0
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})

* data high from 4 us, low from 124 us
vdata data_source 0 pwl(0 0 4u 0 4.0001u {vdd} 124u {vdd} 124.0001u 0)

* a 50 ns ceiling gives the same currents as 10 ns
.options klu
.tran 10n 244u 0 50n
.control
set num_threads=1
run
write idle.raw
.endc
.end
