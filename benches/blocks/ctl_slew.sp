driver core slew into 20 pF at one code, one short edge pair for the code table

.param code = 4
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

vdata data 0 pulse(0 {vdd} 5n 100p 100p 30n 100n)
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
save v(pad) v(vddio)
tran 20p 65n

let io = v(vddio)[0]
let low = 0.2*io
let high = 0.8*io
meas tran rise20 when v(pad)=$&low rise=1
meas tran rise80 when v(pad)=$&high rise=1
meas tran fall80 when v(pad)=$&high fall=1
meas tran fall20 when v(pad)=$&low fall=1
let slew_rise = 0.6*io/(rise80-rise20)*1e-9
let slew_fall = 0.6*io/(fall20-fall80)*1e-9
echo "slew_rise = $&slew_rise"
echo "slew_fall = $&slew_fall"
.endc

.end
