driver core bias taps settling after power-up, VDDIO first, pad at high impedance

.include $ROOT/spice/driver_core.spice

vvdd vdd 0 pwl(0 0 16u 0 26u {vdd})
vvddio vddio 0 pwl(0 0 1u 0 11u {vddio})

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp pad vdd vddio 0 driver_core
cpad pad 0 20p

rdata din 0 100
roe oe 0 1k
rn0 ncode0 0 1k
rn1 ncode1 0 1k
rn2 ncode2 0 1k
rp0 pcode0 0 1k
rp1 pcode1 0 1k
rp2 pcode2 0 1k

.control
set num_threads=1
save v(vn) v(vp) v(vddio)
tran 10n 5m 0 2u

* settled levels at 5 ms, where the residue of the slower tap is under 1 uV
meas tran vn_end find v(vn) at=5m
meas tran vp_end find v(vp) at=5m
meas tran vn_ramp find v(vn) at=11u
meas tran vp_ramp find v(vp) at=11u
let vn_error = abs(v(vn) - vn_end)
let vp_error = abs(v(vp) - vp_end)
meas tran vn_in when vn_error=1m fall=last
meas tran vp_in when vp_error=1m fall=last
let vn_settle = (vn_in - 11u)*1e6
let vp_settle = (vp_in - 11u)*1e6
let vn_step = (vn_ramp - vn_end)*1e3
let vp_step = (vp_ramp - vp_end)*1e3
let vn_ratio = vn_end/v(vddio)[length(v(vddio))-1]
let vp_ratio = vp_end/v(vddio)[length(v(vddio))-1]
echo "vn_ratio = $&vn_ratio"
echo "vp_ratio = $&vp_ratio"
echo "vn_step = $&vn_step"
echo "vp_step = $&vp_step"
echo "vn_settle = $&vn_settle"
echo "vp_settle = $&vp_settle"
.endc

.end
