drawn driver core slew and delay into 20 pF at the codes that calibration chooses

* each corner of the configuration gives the codes that the driver bench calibrates to
.param ncode = 4
.param pcode = 4
.param nbit0 = {ncode - 2*floor(ncode/2)}
.param nbit1 = {floor(ncode/2) - 2*floor(ncode/4)}
.param nbit2 = {floor(ncode/4)}
.param pbit0 = {pcode - 2*floor(pcode/2)}
.param pbit1 = {floor(pcode/2) - 2*floor(pcode/4)}
.param pbit2 = {floor(pcode/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

* the bias divider's taps, at its ratios and with its tap capacitance, from sources through 100 kOhm
vvn vn_source 0 {0.575*vddio}
rvn vn_source vn 100k
cvn_top vddio vn 67p
cvn_bottom vn 0 49p
vvp vp_source 0 {0.43*vddio}
rvp vp_source vp 100k
cvp_top vddio vp 108p
cvp_bottom vp 0 144p
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

vdata data 0 pulse(0 {vdd} 5n 100p 100p 2u 4u)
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

.options klu
.control
set num_threads=1
save v(pad) v(din) v(vddio) v(vdd) v(xcore.ng0) v(xcore.ng1) v(xcore.ng2) v(xcore.pg0) v(xcore.pg1) v(xcore.pg2)
tran 20p 2.06u 0 1n

let io = v(vddio)[0]
let core = v(vdd)[0]
let low = 0.2*io
let mid = 0.5*io
let high = 0.8*io
let in_mid = 0.5*core
meas tran rise20 when v(pad)=$&low rise=1
meas tran rise80 when v(pad)=$&high rise=1
meas tran fall80 when v(pad)=$&high fall=1
meas tran fall20 when v(pad)=$&low fall=1
meas tran in_rise when v(din)=$&in_mid rise=1
meas tran in_fall when v(din)=$&in_mid fall=1
meas tran pad_rise when v(pad)=$&mid rise=1
meas tran pad_fall when v(pad)=$&mid fall=1

let slew_rise = 0.6*io/(rise80-rise20)*1e-9
let slew_fall = 0.6*io/(fall20-fall80)*1e-9
let delay_rise = (pad_rise-in_rise)*1e9
let delay_fall = (pad_fall-in_fall)*1e9
echo "slew_rise = $&slew_rise"
echo "slew_fall = $&slew_fall"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"

* break-before-make margin between the gates at 0.35 V of drive, positive when the leaving stack is off first
let ng = max(v(xcore.ng0), max(v(xcore.ng1), v(xcore.ng2)))
let pg = io - min(v(xcore.pg0), min(v(xcore.pg1), v(xcore.pg2)))
let fall_start = in_fall - 1n
meas tran up_off when pg=0.35 fall=1 from=$&fall_start
meas tran down_on when ng=0.35 rise=1 from=$&fall_start
meas tran down_off when ng=0.35 fall=1 from=4n
meas tran up_on when pg=0.35 rise=1 from=4n
let bbm_fall = (down_on - up_off)*1e9
let bbm_rise = (up_on - down_off)*1e9
echo "bbm_fall = $&bbm_fall"
echo "bbm_rise = $&bbm_rise"
.endc

.end
