* ring counts over the controller's 1 us window, for the code table
.param tstart=100n

Vdd vdd 0 {vdd}
Vss vss 0 0

Ven en_source 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
Ren en_source en_in 1k
Xenable en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2

Xn en out_n vdd vss ring_n
Xp en out_p vdd vss ring_p
Xload_n out_n vss vss vdd vdd count_n sky130_fd_sc_hd__buf_2
Xload_p out_p vss vss vdd vdd count_p sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(count_n) v(count_p) v(vdd)
tran 20p 500n
let half = v(vdd)[0]/2
meas tran tn1 when v(count_n)=half rise=4
meas tran tn2 when v(count_n)=half rise=24
meas tran tp1 when v(count_p)=half rise=4
meas tran tp2 when v(count_p)=half rise=24
let count_n = 20/(tn2-tn1)*1e-6
let count_p = 20/(tp2-tp1)*1e-6
echo "count_n = $&count_n"
echo "count_p = $&count_p"
.endc
.end
