driver core power-up in either supply order with the pad at high impedance

.include $ROOT/spice/driver_core.spice
.include $ROOT/benches/vps_standin.spice

.param vddio_first = 1

* 10 us ramps, the second supply starts 5 us after the first has settled
.param t_io = {vddio_first ? 1u : 16u}
.param t_core = {vddio_first ? 16u : 1u}
vvdd vdd 0 pwl(0 0 {t_core} 0 {t_core + 10u} {vdd})
vvddio vddio 0 pwl(0 0 {t_io} 0 {t_io + 10u} {vddio})

xbias vn vp vddio 0 bias_divider
xcore din oe ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vn vp vps pad vdd vddio 0 driver_core
* bias stand-in for VPS, which pbias replaces
xvps vps vdd vddio 0 vps_standin
cpad pad 0 20p

* inputs come from buffers on VDD, held low as during reset
rdata din 0 100
roe oe 0 1k
rn0 ncode0 0 1k
rn1 ncode1 0 1k
rn2 ncode2 0 1k
rp0 pcode0 0 1k
rp1 pcode1 0 1k
rp2 pcode2 0 1k
.include $ROOT/build/benches/core_powerup_saves.spice

.control
set num_threads=1
tran 10n 36u 0 10n
write core_powerup.raw
meas tran vn_end find v(vn) at=35u
meas tran vp_end find v(vp) at=35u
meas tran pad_max max v(pad) from=0 to=36u
echo "vn_end = $&vn_end"
echo "vp_end = $&vp_end"
.endc

.end
