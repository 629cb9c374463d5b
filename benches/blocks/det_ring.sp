* ring oscillator frequencies, enable-low current and terminal voltages through start and stop
.param tstart=100n tstop=650n

Vdd vdd 0 {vdd}
Vring_n vdd_ring_n 0 {vdd}
Vring_p vdd_ring_p 0 {vdd}
Vss vss 0 0

Ven en_source 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstop} {vdd} {tstop+100p} 0)
Ren en_source en_in 1k
Xenable en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2

Xn en out_n vdd_ring_n vss ring_n
Xp en out_p vdd_ring_p vss ring_p
Xload_n out_n vss vss vdd vdd count_n sky130_fd_sc_hd__buf_2
Xload_p out_p vss vss vdd vdd count_p sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save all
* solver time points only, with a step short enough for a 30 ps spike
tran 10p 800n 0 10p
write det_ring.raw
let half = v(vdd)[0]/2
meas tran leakage_n avg i(Vring_n) from=50n to=95n
meas tran leakage_p avg i(Vring_p) from=50n to=95n
meas tran stopped_n avg i(Vring_n) from=750n to=795n
meas tran stopped_p avg i(Vring_p) from=750n to=795n
meas tran tn1 when v(count_n)=half rise=4
meas tran tn2 when v(count_n)=half rise=29
meas tran tp1 when v(count_p)=half rise=4
meas tran tp2 when v(count_p)=half rise=29
let f_n = 25/(tn2-tn1)/1e6
let f_p = 25/(tp2-tp1)/1e6
let ratio = f_n/f_p
let current_enable_low = -(leakage_n+leakage_p)*1e9
let current_stopped = -(stopped_n+stopped_p)*1e9
echo "f_n = $&f_n"
echo "f_p = $&f_p"
echo "ratio = $&ratio"
echo "current_enable_low = $&current_enable_low"
echo "current_stopped = $&current_stopped"
.endc
.end
