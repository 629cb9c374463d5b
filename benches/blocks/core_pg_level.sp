driver core settled PG low level and pull-up switch gate-source with the pad held high

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

* code 7 and the pad held high from the operating point
vdata data 0 {vdd}
rdata data din 100
voe enable 0 {vdd}
roe enable oe 1k
vcode code 0 {vdd}
rn0 code ncode0 1k
rn1 code ncode1 1k
rn2 code ncode2 1k
rp0 code pcode0 1k
rp1 code pcode1 1k
rp2 code pcode2 1k

.control
set num_threads=1
save v(xcore.pg0) v(xcore.pg1) v(xcore.pg2) v(xcore.vps) v(vddio) v(pad)
tran 1n 200n
meas tran pg0 find v(xcore.pg0) at=190n
meas tran pg1 find v(xcore.pg1) at=190n
meas tran pg2 find v(xcore.pg2) at=190n
meas tran vps find v(xcore.vps) at=190n
let io = v(vddio)[0]
let pg_low = pg0
let pg_low_1 = pg1
let pg_low_2 = pg2
let pullup_vgs = io - pg0
let pullup_vgs_1 = io - pg1
let pullup_vgs_2 = io - pg2
let vps_drop = io - vps
echo "pg_low = $&pg_low"
echo "pg_low = $&pg_low_1"
echo "pg_low = $&pg_low_2"
echo "pullup_vgs = $&pullup_vgs"
echo "pullup_vgs = $&pullup_vgs_1"
echo "pullup_vgs = $&pullup_vgs_2"
echo "vps_drop = $&vps_drop"
.endc

.end
