jarrah-drive power-up: 10 us supply ramps in either order, reset held, pad at high impedance
.include ../spice/driver_top.spice
.include ../spice/driver_core.spice
.include environment.spice
.include ../build/benches/powerup_saves.spice
.save v(pad)

* one clock pulse at 10 ns, before either ramp starts; a running clock would hold the step
* under 1 ns for all 40 us while reset is held
.param clock_pulses=1

.param vddio_first=1
.param vddio_start={vddio_first ? 1u : 13u}
.param vdd_start={vddio_first ? 13u : 1u}

* ramps; clock and data stay low, reset is held
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
vddio vddio 0 pwl(0 0 {vddio_start} 0 {vddio_start + 10u} {vddio})
vss vss 0 0
vreset reset_source 0 0
vdata data_source 0 0

.options klu
.tran 1n 40u 0 20n
.control
set num_threads=1
run
write powerup.raw
.endc
.end
