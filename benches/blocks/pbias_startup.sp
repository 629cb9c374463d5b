pbias start-up: VDD, VDDIO and VREF ramp together in 10 us

.include $ROOT/benches/blocks/pbias_load.spice

vvdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vvddio vddio 0 pwl(0 0 1u 0 11u {vddio})
vdivider vddio_divider 0 pwl(0 0 1u 0 11u {vddio})
vref ref_source 0 pwl(0 0 1u 0 11u 1.5)
rref ref_source vref 10k

xbias vn vp vddio_divider 0 bias_divider
xpbias vref vps vn vdd vddio 0 pbias
xload vps vddio 0 pbias_load

.control
set num_threads=1
save v(vps) v(vddio) v(xpbias.fb) v(xpbias.vset)
tran 0.1u 3m 0 1u

* the window is judged from the end of the ramps, and its last exit gives the time
let drop = v(vddio) - v(vps)
let outside = (drop lt 1.3) + (drop gt 2.12)
meas tran drop_ramp_end find drop at=11u
meas tran drop_low min drop from=11u to=3m
meas tran drop_high max drop from=11u to=3m
let late = outside*(time gt 11u)*time
let startup_time = (vecmax(late) - 11u)*1e6
if startup_time < 0
  let startup_time = 0
end
meas tran sense_end find v(xpbias.fb) at=3m
meas tran sense_set find v(xpbias.vset) at=3m
meas tran drop_end find drop at=3m
let law_error = (sense_set - sense_end)*1e3

* settling of the loop (sense node) and of VPS itself, each to 10 mV of its value at 3 ms
let sense_late = (abs(v(xpbias.fb) - sense_end) gt 0.01)*time
let sense_settle_time = (vecmax(sense_late) - 11u)*1e6
let drop_late = (abs(drop - drop_end) gt 0.01)*time
let vps_settle_time = (vecmax(drop_late) - 11u)*1e6

echo "startup_time = $&startup_time"
echo "vps_drop_startup = $&drop_low"
echo "vps_drop_startup = $&drop_high"
echo "vps_drop_settled = $&drop_end"
echo "sense_error = $&law_error"
echo "sense_settle_time = $&sense_settle_time"
echo "vps_settle_time = $&vps_settle_time"
.endc
.end
