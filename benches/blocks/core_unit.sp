driver core unit stack current with the pad held at mid-rail

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin

vdata data 0 pwl(0 0 100n 0 100.1n {vdd})
rdata data din 100
voe enable 0 {vdd}
roe enable oe 1k
vcode code0 0 {vdd}
rn0 code0 ncode0 1k
rp0 code0 pcode0 1k
rn1 ncode1 0 1k
rn2 ncode2 0 1k
rp1 pcode1 0 1k
rp2 pcode2 0 1k

* mid-rail pad, one pull-down unit on before 100 ns and one pull-up unit after
vpad mid 0 {0.5*vddio}
rpad mid pad 1

.control
set num_threads=1
save vpad#branch v(pad)
tran 1n 200n
meas tran down_unit avg vpad#branch from=80n to=95n
meas tran up_unit avg vpad#branch from=180n to=195n
let unit_pull_down = -down_unit*1e3
let unit_pull_up = up_unit*1e3
echo "unit_pull_down = $&unit_pull_down"
echo "unit_pull_up = $&unit_pull_up"
.endc

.end
