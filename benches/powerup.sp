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
.param stop={max(second, vref_on) + 40u}

* ramps; clock and data stay low, reset is held
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
vddio vddio 0 pwl(0 0 {vddio_start} 0 {vddio_start + 10u} {vddio})
vss vss 0 0
vreset reset_source 0 0
vdata data_source 0 0

* a 4 MHz sine on a capacitor, only through each ramp and 20 us after it, keeps the step near
* 20 ns there by truncation error; the holds between run at up to 2 us
.param window=30u
bgrid grid 0 v = (time > 1e-6 && time < 1e-6 + {window}) ? sin(25.133e6*(time - 1e-6)) :
+ ((time > {second} && time < {second + window}) ? sin(25.133e6*(time - {second})) :
+ ((time > {vref_on} && time < {vref_on + window}) ? sin(25.133e6*(time - {vref_on})) : 0))
cgrid grid 0 1p

.options klu
.tran 1n {stop} 0 2u
.control
set num_threads=1
run
write powerup.raw
.endc
.end
