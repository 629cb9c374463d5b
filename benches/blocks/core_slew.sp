driver core slew, delay, stack overlap and supply current rate into 20 pF

.param code = 4
.param ncode = {code}
.param pcode = {code}
.param edge = 100p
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

vdata data 0 pulse(0 {vdd} 5n {edge} {edge} 40n 200n)
rdata data din 100
voe enable 0 {vdd}
roe enable oe 1k
vncode0 nlevel0 0 {nbit0*vdd}
vncode1 nlevel1 0 {nbit1*vdd}
vncode2 nlevel2 0 {nbit2*vdd}
vpcode0 plevel0 0 {pbit0*vdd}
vpcode1 plevel1 0 {pbit1*vdd}
vpcode2 plevel2 0 {pbit2*vdd}
rn0 nlevel0 ncode0 1k
rn1 nlevel1 ncode1 1k
rn2 nlevel2 ncode2 1k
rp0 plevel0 pcode0 1k
rp1 plevel1 pcode1 1k
rp2 plevel2 pcode2 1k

.control
set num_threads=1
save v(pad) v(din) v(vddio) v(vdd) vvddio#branch vvss#branch
+ v(xcore.ng0) v(xcore.ng1) v(xcore.ng2) v(xcore.pg0) v(xcore.pg1) v(xcore.pg2) v(xcore.pi2)
+ @m.xcore.xoutput.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm13.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm19.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm25.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm31.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xoutput.xm37.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xoutput.xm4.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm10.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm16.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm22.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm28.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm34.msky130_fd_pr__nfet_01v8[id] @m.xcore.xoutput.xm40.msky130_fd_pr__nfet_01v8[id]
tran 5p 85n 0 10p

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

* switch currents of the seven units on each side (the kit reports pmos id as a magnitude)
let up = @m.xcore.xoutput.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm7.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm13.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm19.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm25.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm31.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xoutput.xm37.msky130_fd_pr__pfet_01v8_lvt[id]
let down = @m.xcore.xoutput.xm4.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm10.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm16.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm22.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm28.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm34.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoutput.xm40.msky130_fd_pr__nfet_01v8[id]
let both = 0.5*(up + down - abs(up - down))
let both = both*(both gt 0)
let fall_start = in_fall - 1n
let fall_end = in_fall + 25n
meas tran overlap_rise integ both from=4n to=30n
meas tran overlap_fall integ both from=$&fall_start to=$&fall_end
meas tran overlap_peak_rise max both from=4n to=30n
meas tran overlap_peak_fall max both from=$&fall_start to=$&fall_end
let overlap_charge_rise = overlap_rise*1e12
let overlap_charge_fall = overlap_fall*1e12
let overlap_current_rise = overlap_peak_rise*1e3
let overlap_current_fall = overlap_peak_fall*1e3
echo "overlap_charge_rise = $&overlap_charge_rise"
echo "overlap_charge_fall = $&overlap_charge_fall"
echo "overlap_current_rise = $&overlap_current_rise"
echo "overlap_current_fall = $&overlap_current_fall"

* break-before-make margin between the gates at 0.35 V of drive, positive when the leaving stack is off first
let ng = max(v(xcore.ng0), max(v(xcore.ng1), v(xcore.ng2)))
let pg = vddio - min(v(xcore.pg0), min(v(xcore.pg1), v(xcore.pg2)))
meas tran up_off when pg=0.35 fall=1 from=$&fall_start
meas tran down_on when ng=0.35 rise=1 from=$&fall_start
meas tran down_off when ng=0.35 fall=1 from=4n
meas tran up_on when pg=0.35 rise=1 from=4n
let bbm_fall = (down_on - up_off)*1e9
let bbm_rise = (up_on - down_off)*1e9
echo "bbm_fall = $&bbm_fall"
echo "bbm_rise = $&bbm_rise"

* pull-up gate at mid-swing to pad at 50%, from the lowest pg
let pg_low = min(v(xcore.pg0), min(v(xcore.pg1), v(xcore.pg2)))
meas tran pg_floor min pg_low from=4n to=30n
let pg_half = 0.5*(io + pg_floor)
meas tran pg_mid when pg_low=$&pg_half fall=1 from=4n
let pg_to_pad_rise = (pad_rise - pg_mid)*1e9
echo "pg_to_pad_rise = $&pg_to_pad_rise"

* supply current rate over 100 ps, on a 5 ps grid
let io_current = -vvddio#branch
let vss_current = vvss#branch
let pullup_current = up
linearize io_current vss_current pullup_current
let n = length(io_current)
let io_step = io_current[20,n-1] - io_current[0,n-21]
let vss_step = vss_current[20,n-1] - vss_current[0,n-21]
let pullup_step = pullup_current[20,n-1] - pullup_current[0,n-21]
let didt_vddio = vecmax(abs(io_step))/100e-12*1e-6
let didt_vss = vecmax(abs(vss_step))/100e-12*1e-6
let didt_pullup = vecmax(pullup_step)/100e-12*1e-6
echo "didt_vddio = $&didt_vddio"
echo "didt_vss = $&didt_vss"
echo "didt_pullup = $&didt_pullup"
.endc

.end
