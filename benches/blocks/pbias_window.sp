pbias VDDIO less VPS with VREF at its tolerance ends, supply current and output impedance

.include $ROOT/benches/blocks/pbias_load.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vdivider vddio_divider 0 {vddio}
vref ref_source 0 1.5
rref ref_source vref 10k

xbias vn vp vddio_divider 0 bias_divider
xpbias vref vps vn vdd vddio 0 pbias
xload vps vddio 0 pbias_load
iprobe 0 vps dc 0 ac 1

.control
set num_threads=1
save v(vps) v(vddio) vvdd#branch vvddio#branch vref#branch

* current from a transient, which starts from the operating point
tran 1u 200u
let supply = -(vvdd#branch + vvddio#branch)
meas tran current_average avg supply from=100u to=200u
meas tran reference avg vref#branch from=100u to=200u
let drop = v(vddio) - v(vps)
meas tran nominal find drop at=200u
meas tran start find drop at=1u
let supply_current = current_average*1e6
let vref_current = -reference*1e6
let vps_drift = (nominal - start)*1e3
let vps_drop_mv = nominal*1e3
set nominal = $&nominal
set vps_drop_mv = $&vps_drop_mv
set vps_drift = $&vps_drift
set supply_current = $&supply_current
set vref_current = $&vref_current

ac dec 5 0.1 100k
let impedance = abs(v(vps))
meas ac low_impedance find impedance at=1
meas ac corner_frequency when impedance=low_impedance/sqrt(2)
let output_impedance = low_impedance/1e6
set output_impedance = $&output_impedance
set corner_frequency = $&corner_frequency

alter vref dc = 1.515
op
let high = v(vddio) - v(vps)
set high = $&high
alter vref dc = 1.485
op
let low = v(vddio) - v(vps)
set low = $&low

echo "vps_drop = $high"
echo "vps_drop = $low"
echo "vps_drop_nominal = $nominal"
echo "vps_drop_mv = $vps_drop_mv"
echo "vps_drift = $vps_drift"
echo "supply_current = $supply_current"
echo "vref_current = $vref_current"
echo "output_impedance = $output_impedance"
echo "corner_frequency = $corner_frequency"
.endc
.end
