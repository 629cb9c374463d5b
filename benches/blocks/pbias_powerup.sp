pbias power-up: VDDIO alone, VDD after VDDIO, VDDIO after VDD, each state held 1 ms before VREF

.include $ROOT/benches/blocks/pbias_load.spice

.param io_start=1u vdd_start=1.011m ref_start=2.021m

vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+10u} {vdd})
vvddio vddio 0 pwl(0 0 {io_start} 0 {io_start+10u} {vddio})
vdivider vddio_divider 0 pwl(0 0 {io_start} 0 {io_start+10u} {vddio})
vref ref_source 0 pwl(0 0 {ref_start} 0 {ref_start+10u} 1.5)
rref ref_source vref 10k

xbias vn vp vddio_divider 0 bias_divider
xpbias vref vps vn vdd vddio 0 pbias
xload vps vddio 0 pbias_load

.control
set num_threads=1

* VDDIO first
tran 0.1u 2.6m 0 1u
write pbias_powerup_io_first.raw
let drop = v(vddio) - v(vps)
meas tran alone_low min drop from=11u to=1.011m
meas tran alone_high max drop from=11u to=1.011m
meas tran first_low min drop from=11u to=2.6m
meas tran first_high max drop from=11u to=2.6m
set alone_low = "$&alone_low"
set alone_high = "$&alone_high"
set io_first_low = "$&first_low"
set io_first_high = "$&first_high"

* VDD first, VDDIO 1 ms later
alterparam io_start=1.011m
alterparam vdd_start=1u
reset
tran 0.1u 2.6m 0 1u
write pbias_powerup_vdd_first.raw
let drop = v(vddio) - v(vps)
meas tran second_low min drop from=1.021m to=2.6m
meas tran second_high max drop from=1.021m to=2.6m
set vdd_first_low = "$&second_low"
set vdd_first_high = "$&second_high"

* VDD and VREF together, VDDIO 1 ms later
alterparam ref_start=1u
reset
tran 0.1u 2.6m 0 1u
write pbias_powerup_ref_first.raw
let drop = v(vddio) - v(vps)
meas tran third_low min drop from=1.021m to=2.6m
meas tran third_high max drop from=1.021m to=2.6m

echo "vps_drop_powerup = $io_first_low"
echo "vps_drop_powerup = $io_first_high"
echo "vps_drop_powerup = $vdd_first_low"
echo "vps_drop_powerup = $vdd_first_high"
echo "vps_drop_powerup = $&third_low"
echo "vps_drop_powerup = $&third_high"
echo "vps_drop_vddio_alone = $alone_low"
echo "vps_drop_vddio_alone = $alone_high"
.endc
.end
