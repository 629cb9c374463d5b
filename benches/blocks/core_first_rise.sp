driver core first rise after a settled low pad, cascode drain-source and up_mid less pad

.include $ROOT/spice/driver_core.spice

.param code = 2
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp pad vdd vddio 0 driver_core
cpad pad 0 20p

vdata data 0 pwl(0 0 5n 0 5.1n {vdd})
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
save v(pad) v(din) v(vdd) v(vddio) v(xcore.xoutput.up_mid0) v(xcore.xoutput.up_drain0) v(xcore.xoutput.up_mid1) v(xcore.xoutput.up_drain1) v(xcore.xoutput.up_mid2) v(xcore.xoutput.up_drain2) v(xcore.xoutput.up_mid3) v(xcore.xoutput.up_drain3) v(xcore.xoutput.up_mid4) v(xcore.xoutput.up_drain4) v(xcore.xoutput.up_mid5) v(xcore.xoutput.up_drain5) v(xcore.xoutput.up_mid6) v(xcore.xoutput.up_drain6)
tran 5p 30n 0 10p

* the largest over the seven units, enabled or not
let up_pad = 0
let cascode_vds = 0
let up_pad_wave = v(xcore.xoutput.up_mid0) - v(pad)
meas tran up_pad0 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid0) - v(xcore.xoutput.up_drain0)
meas tran vds0 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad0)
let cascode_vds = max(cascode_vds, vds0)
let up_pad_wave = v(xcore.xoutput.up_mid1) - v(pad)
meas tran up_pad1 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid1) - v(xcore.xoutput.up_drain1)
meas tran vds1 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad1)
let cascode_vds = max(cascode_vds, vds1)
let up_pad_wave = v(xcore.xoutput.up_mid2) - v(pad)
meas tran up_pad2 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid2) - v(xcore.xoutput.up_drain2)
meas tran vds2 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad2)
let cascode_vds = max(cascode_vds, vds2)
let up_pad_wave = v(xcore.xoutput.up_mid3) - v(pad)
meas tran up_pad3 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid3) - v(xcore.xoutput.up_drain3)
meas tran vds3 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad3)
let cascode_vds = max(cascode_vds, vds3)
let up_pad_wave = v(xcore.xoutput.up_mid4) - v(pad)
meas tran up_pad4 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid4) - v(xcore.xoutput.up_drain4)
meas tran vds4 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad4)
let cascode_vds = max(cascode_vds, vds4)
let up_pad_wave = v(xcore.xoutput.up_mid5) - v(pad)
meas tran up_pad5 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid5) - v(xcore.xoutput.up_drain5)
meas tran vds5 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad5)
let cascode_vds = max(cascode_vds, vds5)
let up_pad_wave = v(xcore.xoutput.up_mid6) - v(pad)
meas tran up_pad6 max up_pad_wave from=4n to=30n
let vds_wave = v(xcore.xoutput.up_mid6) - v(xcore.xoutput.up_drain6)
meas tran vds6 max vds_wave from=4n to=30n
let up_pad = max(up_pad, up_pad6)
let cascode_vds = max(cascode_vds, vds6)

let io = v(vddio)[0]
let core = v(vdd)[0]
let low = 0.2*io
meas tran rise20 when v(pad)=$&low rise=1
let high = 0.8*io
meas tran rise80 when v(pad)=$&high rise=1
let mid = 0.5*io
meas tran pad_mid when v(pad)=$&mid rise=1
let in_mid = 0.5*core
meas tran din_mid when v(din)=$&in_mid rise=1
let slew_rise = 0.6*io/(rise80-rise20)*1e-9
let delay_rise = (pad_mid-din_mid)*1e9
echo "up_pad = $&up_pad"
echo "cascode_vds = $&cascode_vds"
echo "slew_rise = $&slew_rise"
echo "delay_rise = $&delay_rise"
.endc

.end
