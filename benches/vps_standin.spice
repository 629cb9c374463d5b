* bias stand-in for VPS, which pbias replaces at integration
* VPS is VDDIO less a resistor drop and one lvt pmos diode (W 1, L 4 um) at about 0.1 uA. The sink
* current is a threshold over a resistor, so the drop follows process and temperature, where pbias
* holds 1.28 V from VREF.
.subckt vps_standin vps vdd vddio vss
xdrop vddio drop vss sky130_fd_pr__res_high_po W=0.35 L=26800 mult=1 m=1
xdiode vps vps drop drop sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* sink of one threshold over a resistor, fed from VDD
xsink vps gate source vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsense gate source vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xset source vss vss sky130_fd_pr__res_high_po W=0.35 L=11500 mult=1 m=1
xfeed vdd gate vss sky130_fd_pr__res_high_po W=0.35 L=6000 mult=1 m=1
.ends vps_standin
