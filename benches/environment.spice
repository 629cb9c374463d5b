* bench around driver_top: clock, reference, data buffer on its own supply, and pad load
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n {clock_pulses})
rclock clock_source clk 100
rreset reset_source rst_n 1k
vref_source vref_source 0 1.5
rref vref_source vref 10k

rdata data_source data_in 200
vbench vdd_bench 0 {vdd}
xdata_buf data_in vss vss vdd_bench vdd_bench din sky130_fd_sc_hd__buf_2

xtop pad din clk rst_n vref done ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 vdd vddio vss driver_top
.include vps_standin.spice
* bias stand-in for VPS inside driver_top, which pbias replaces
xvps xtop.vps vdd vddio vss vps_standin
cpad pad 0 20p
