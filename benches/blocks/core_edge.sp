driver core rising and falling edge into 20 pF at one code, short enough for the model bench

.param ncode = 4
.param pcode = 5
.param nbit0 = {ncode - 2*floor(ncode/2)}
.param nbit1 = {floor(ncode/2) - 2*floor(ncode/4)}
.param nbit2 = {floor(ncode/4)}
.param pbit0 = {pcode - 2*floor(pcode/2)}
.param pbit1 = {floor(pcode/2) - 2*floor(pcode/4)}
.param pbit2 = {floor(pcode/4)}

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

vdata data 0 pulse(0 {vdd} 5n 100p 100p 25n 200n)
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

.control
set num_threads=1
save v(pad) v(din) v(vdd) v(vddio)
tran 20p 50n
write core_edge.raw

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
