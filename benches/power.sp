jarrah-drive average power: calibration, then a 25 MHz square wave into 20 pF
.include ../spice/driver_top.spice
.include ../spice/driver_core.spice
.include environment.spice
.include ../build/benches/power_saves.spice
.save v(pad) i(vdd) i(vddio)

.param clock_pulses=0

* supplies and reset release at 100 ns
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vss vss 0 0
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})

* 25 MHz from 2.2 us, after the longest calibration allowed; ten periods are averaged from 2.28 us
vdata data_source 0 pulse(0 {vdd} 2200n 100p 100p 19.9n 40n)

* the step follows the edges, with a 1 ns ceiling between them
.options klu
.tran 50p 2700n 0 1n
.control
set num_threads=1
run
write power.raw
.endc
.end
