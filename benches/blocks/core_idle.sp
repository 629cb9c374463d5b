driver core idle current with the pad held low, then high

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

.param code = 7
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vdivider vddio_divider 0 {vddio}

xbias vn vp vddio_divider 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

vdata data 0 pwl(0 0 40u 0 40.0001u {vdd})
rdata data din 100
voe enable 0 {vdd}
roe enable oe 1k
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
rn0 code0 ncode0 1k
rn1 code1 ncode1 1k
rn2 code2 ncode2 1k
rp0 code0 pcode0 1k
rp1 code1 pcode1 1k
rp2 code2 pcode2 1k

.control
set num_threads=1
save vvdd#branch vvddio#branch vdivider#branch v(pad)
tran 10n 80u

* two windows in each state; the later one is the figure, the earlier one shows that the taps have settled
let supply = -(vvdd#branch + vvddio#branch + vdivider#branch)
let stage = -(vvdd#branch + vvddio#branch)
meas tran low_early avg supply from=20u to=25u
meas tran low_late avg supply from=35u to=40u
meas tran high_early avg supply from=60u to=65u
meas tran high_late avg supply from=75u to=80u
meas tran stage_low avg stage from=35u to=40u
meas tran stage_high avg stage from=75u to=80u
meas tran divider_late avg vdivider#branch from=75u to=80u
let idle_low = low_late*1e6
let idle_high = high_late*1e6
let drift_low = (low_early/low_late - 1)*100
let drift_high = (high_early/high_late - 1)*100
let core_idle_low = stage_low*1e6
let core_idle_high = stage_high*1e6
let divider = -divider_late*1e6
echo "idle_current = $&idle_low"
echo "idle_current = $&idle_high"
echo "idle_drift_low = $&drift_low"
echo "idle_drift_high = $&drift_high"
echo "core_idle_low = $&core_idle_low"
echo "core_idle_high = $&core_idle_high"
echo "divider_current = $&divider"
.endc

.end
