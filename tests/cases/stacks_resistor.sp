two output units whose pull-up cascodes reach the pad through a poly resistor
.subckt unit pg ng vn vp pad vddio vss
xm1 up_mid pg vddio vddio sky130_fd_pr__pfet_01v8_lvt l=0.6 w=10
xm2 up_drain vp up_mid vddio sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40
xr1 up_drain pad vss sky130_fd_pr__res_high_po_5p73 l=0.6
xm3 pad vn down_mid down_mid sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20
xm4 down_mid ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10
xm5 vddio vn up_mid up_mid sky130_fd_pr__nfet_01v8 l=1 w=0.42
xm6 vss vp down_mid down_mid sky130_fd_pr__pfet_01v8_lvt l=16 w=0.42
.ends
xa pg ng vn vp pad vddio 0 unit
xb pg ng vn vp pad vddio 0 unit
.end
