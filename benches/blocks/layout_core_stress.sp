drawn driver core terminal voltages on ten edges after 2 us of low pad, code 2

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

.param code = 2
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

vdata data 0 pulse(0 {vdd} 2u 50p 50p 20n 40n 5)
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
tran 10p 2.2u 0 20p
write layout_core_stress.raw
.endc

.end
