driver core unit stacks against a pad source: pad swept with each side on, and gate edges at mid-rail

.param code = 1
.param ncode = {code}
.param pcode = {code}
.param nbit0 = {ncode - 2*floor(ncode/2)}
.param nbit1 = {floor(ncode/2) - 2*floor(ncode/4)}
.param nbit2 = {floor(ncode/4)}
.param pbit0 = {pcode - 2*floor(pcode/2)}
.param pbit1 = {floor(pcode/2) - 2*floor(pcode/4)}
.param pbit2 = {floor(pcode/4)}
.param half = {0.5*vddio}

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin

vdata data 0 pwl(0 0 26n 0 26.1n {vdd} 72n {vdd} 72.1n 0)
rdata data din 100
voe enable 0 {vdd}
roe enable oe 1k
vncode0 ncode_in0 0 {nbit0*vdd}
vncode1 ncode_in1 0 {nbit1*vdd}
vncode2 ncode_in2 0 {nbit2*vdd}
vpcode0 pcode_in0 0 {pbit0*vdd}
vpcode1 pcode_in1 0 {pbit1*vdd}
vpcode2 pcode_in2 0 {pbit2*vdd}
rn0 ncode_in0 ncode0 1k
rn1 ncode_in1 ncode1 1k
rn2 ncode_in2 ncode2 1k
rp0 pcode_in0 pcode0 1k
rp1 pcode_in1 pcode1 1k
rp2 pcode_in2 pcode2 1k

* pull-down on: a full triangle, then mid-rail through the din rising edge; pull-up on: a
* full triangle, then mid-rail through the falling edge; 0.33 V/ns at 3.3 V on every ramp
vpad sweep 0 pwl(0 0 2n 0 12n {vddio} 22n 0 24n {half} 42n {half} 47n {vddio} 57n 0 67n {vddio} 70n {half} 88n {half})
rpad sweep pad 1

.control
set num_threads=1
save vpad#branch v(pad) v(din) v(vdd) v(vddio) v(vn) v(vp)
+ v(xcore.ng0) v(xcore.ng1) v(xcore.ng2) v(xcore.pg0) v(xcore.pg1) v(xcore.pg2)
tran 50p 88n
write core_unit_sweep.raw

meas tran up_unit avg vpad#branch from=38n to=42n
meas tran down_unit avg vpad#branch from=84n to=88n
let unit_pull_up = up_unit*1e3
let unit_pull_down = -down_unit*1e3
echo "unit_pull_down = $&unit_pull_down"
echo "unit_pull_up = $&unit_pull_up"
.endc

.end
