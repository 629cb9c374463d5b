driver core falling-edge stage times and gate margins at given codes, DIN through a kit buffer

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
vvss vss 0 0

.include $ROOT/spice/driver_core.spice

xbias vn vp vddio 0 bias_divider
* reference through its 10 kOhm source
vref_source vref_source 0 1.5
rref vref_source vref 10k
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vref pad vdd vddio vss driver_core
cpad pad 0 20p

* data through a buffer, as driver_top's DIN arrives
vdata data 0 pulse(0 {vdd} 5n 100p 100p 40n 200n)
xdin data vss vss vdd vdd din sky130_fd_sc_hd__buf_2
cdin din 0 20f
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
save v(pad) v(din) v(vddio) v(vdd) v(xcore.pi2) v(xcore.pg0) v(xcore.pg1) v(xcore.pg2) v(xcore.off2)
+ v(xcore.ng0) v(xcore.ng1) v(xcore.ng2)
tran 20p 70n 0 50p

let io = v(vddio)[0]
let core = v(vdd)[0]
let core_mid = 0.5*core
let io_mid = 0.5*io
let io_high = 0.8*io
let io_low = 0.2*io
let start = 44n

* stages of the falling edge from DIN at VDD/2
meas tran din_fall when v(din)=$&core_mid fall=1 from=$&start
meas tran pi_fall when v(xcore.pi2)=$&core_mid fall=1 from=$&start
meas tran off_rise when v(xcore.off2)=$&core_mid rise=1 from=$&start
meas tran ng_rise when v(xcore.ng2)=$&core_mid rise=1 from=$&start
meas tran pad_fall when v(pad)=$&io_mid fall=1 from=$&start
meas tran fall80 when v(pad)=$&io_high fall=1 from=$&start
meas tran fall20 when v(pad)=$&io_low fall=1 from=$&start
meas tran din_rise when v(din)=$&core_mid rise=1
meas tran pad_rise when v(pad)=$&io_mid rise=1
let stage_pi = (pi_fall - din_fall)*1e9
let stage_off = (off_rise - din_fall)*1e9
let stage_ng = (ng_rise - din_fall)*1e9
let delay_fall = (pad_fall - din_fall)*1e9
let delay_rise = (pad_rise - din_rise)*1e9
let slew_fall = 0.6*io/(fall20 - fall80)*1e-9
echo "stage_pi = $&stage_pi"
echo "stage_off = $&stage_off"
echo "stage_ng = $&stage_ng"
echo "delay_fall = $&delay_fall"
echo "delay_rise = $&delay_rise"
echo "slew_fall = $&slew_fall"

* gate margins at 0.35 V of drive, positive when the leaving stack is off first
let ng = max(v(xcore.ng0), max(v(xcore.ng1), v(xcore.ng2)))
let pg = io - min(v(xcore.pg0), min(v(xcore.pg1), v(xcore.pg2)))
meas tran up_off when pg=0.35 fall=1 from=$&start
meas tran down_on when ng=0.35 rise=1 from=$&start
meas tran down_off when ng=0.35 fall=1 from=4n
meas tran up_on when pg=0.35 rise=1 from=4n
let bbm_fall = (down_on - up_off)*1e9
let bbm_rise = (up_on - down_off)*1e9
echo "bbm_fall = $&bbm_fall"
echo "bbm_rise = $&bbm_rise"
.endc

.end
