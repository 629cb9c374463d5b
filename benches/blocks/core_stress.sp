driver core device stress on edges after settled pad levels

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

.param code = 2
.param vn_shift = 0
.param coupling = 0
.param edge = 100p
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* vn_shift lowers the nmos cascode gate to show margin
xbias vn_tap vp vddio 0 bias_divider
vshift vn_tap vn {vn_shift}

xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

* coupling = 1 adds the drawn cascode's source-drain capacitance from the pad to each down_mid
cmid0 pad xcore.xoutput.down_mid0 {1f + coupling*30f}
cmid1 pad xcore.xoutput.down_mid1 {1f + coupling*30f}
cmid2 pad xcore.xoutput.down_mid2 {1f + coupling*30f}
cmid3 pad xcore.xoutput.down_mid3 {1f + coupling*30f}
cmid4 pad xcore.xoutput.down_mid4 {1f + coupling*30f}
cmid5 pad xcore.xoutput.down_mid5 {1f + coupling*30f}
cmid6 pad xcore.xoutput.down_mid6 {1f + coupling*30f}

vdata data 0 pwl(0 0 5n 0 {5n + edge} {vdd} 2.00005e-05 {1*vdd} {2.00005e-05 + edge} {0*vdd} 2.00025e-05 {0*vdd} {2.00025e-05 + edge} {1*vdd} 2.00045e-05 {1*vdd} {2.00045e-05 + edge} {0*vdd} 2.00065e-05 {0*vdd} {2.00065e-05 + edge} {1*vdd} 2.00085e-05 {1*vdd} {2.00085e-05 + edge} {0*vdd} 2.00105e-05 {0*vdd} {2.00105e-05 + edge} {1*vdd} 2.00125e-05 {1*vdd} {2.00125e-05 + edge} {0*vdd} 2.00145e-05 {0*vdd} {2.00145e-05 + edge} {1*vdd} 2.00165e-05 {1*vdd} {2.00165e-05 + edge} {0*vdd})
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

* breakpoints every 5 ps from each group of data edges to 4 ns after its last one hold the step there, and the 20 us hold runs at up to 10 ns
vgrid0 grid0 0 pulse(0 1 5n 5p 5p 5p 20p 200)
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1 20.0005u 5p 5p 5p 20p 1000)
rgrid1 grid1 0 1meg

.include $ROOT/build/benches/core_stress_saves.spice

.control
set num_threads=1
tran 10p 20.0185u 0 10n
write core_stress.raw

* tap movement on the edges
meas tran vn_static find v(vn) at=4n
meas tran vp_static find v(vp) at=4n
meas tran vn_low min v(vn) from=4n to=20.0185u
meas tran vn_high max v(vn) from=4n to=20.0185u
meas tran vp_high max v(vp) from=4n to=20.0185u
meas tran vp_low min v(vp) from=4n to=20.0185u
let vn_move = (vn_high - vn_low)*1e3
let vp_move = (vp_high - vp_low)*1e3
let vp_gate_bulk = v(vddio)[0] - vp_low
let vn_gate = vn_high
echo "vn_gate = $&vn_gate"
echo "vn_move = $&vn_move"
echo "vp_move = $&vp_move"
echo "vp_gate_bulk = $&vp_gate_bulk"
.endc

.end
