* VPS load of the three level shifters, MIM capacitors only
.subckt pbias_load VPS VDDIO VSS
xc1 VDDIO VPS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
xc2 VDDIO VPS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
xc3 VDDIO VPS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
xc4 VPS VSS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
xc5 VPS VSS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
xc6 VPS VSS sky130_fd_pr__cap_mim_m3_1 W=53 L=53 MF=1 m=1
.ends
