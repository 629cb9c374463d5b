jarrah-drive power-up: 10 us supply ramps in either order, each one-supply state held 1 ms, reset held, pad at high impedance
.include ../spice/driver_top.spice
.include ../spice/driver_core.spice
.include environment.spice
.include ../build/benches/powerup_saves.spice
.save v(pad)

* one clock pulse at 10 ns, before either ramp starts; a running clock would hold the step
* under 1 ns for all 40 us while reset is held
.param clock_pulses=1

* the first supply holds alone for 1 ms, long enough for an unclamped bias to drift out of its
* window; with vref_absent the reference stays away for 1 ms more after both supplies are up
.param vddio_first=1
.param vref_absent=0
.param hold=1m
.param second={1u + 10u + hold}
.param vddio_start={vddio_first ? 1u : second}
.param vdd_start={vddio_first ? second : 1u}
.param vref_on={vref_absent ? second + 10u + hold : vdd_start}
.param stop={vref_on + 40u}

* ramps; clock and data stay low, reset is held
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
vddio vddio 0 pwl(0 0 {vddio_start} 0 {vddio_start + 10u} {vddio})
vss vss 0 0
vreset reset_source 0 0
vdata data_source 0 0

* breakpoints every 20 ns through each ramp and 20 us after it hold the step there; the holds
* between run at up to 2 us
vgrid_first grid_first 0 pulse(0 1 1u 20n 20n 0 40n 750)
rgrid_first grid_first 0 1meg
vgrid_second grid_second 0 pulse(0 1 {second} 20n 20n 0 40n 750)
rgrid_second grid_second 0 1meg
vgrid_reference grid_reference 0 pulse(0 1 {vref_on} 20n 20n 0 40n 750)
rgrid_reference grid_reference 0 1meg

.options klu
.tran 1n {stop} 0 2u
.control
set num_threads=1
run
write powerup.raw
.endc
.end
