v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=SELECT}
C {devices/ipin.sym} 160 -200 0 0 {name=p7 lab=TAP_LOW_BOUNDARY}
C {devices/ipin.sym} 320 -200 0 0 {name=p8 lab=TAP_HIGH_BOUNDARY}
C {devices/ipin.sym} 480 -200 0 0 {name=p9 lab=VDD_TAP_LOW}
C {devices/ipin.sym} 640 -200 0 0 {name=p10 lab=VDD_TAP_HIGH}
C {devices/opin.sym} 800 -200 0 0 {name=p11 lab=COMPARE_LOW}
C {devices/opin.sym} 960 -200 0 0 {name=p12 lab=COMPARE_HIGH}
C {devices/iopin.sym} 1120 -200 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} 1280 -200 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 80 100 2 0 {name=l2 sig_type=std_logic lab=SELECT}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {select inverter} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 300 2 0 {name=l6 sig_type=std_logic lab=SELECT}
C {devices/lab_pin.sym} 120 330 0 0 {name=l7 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MIOLOW L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 80 500 2 0 {name=l10 sig_type=std_logic lab=SELECT}
C {devices/lab_pin.sym} 120 530 0 0 {name=l11 sig_type=std_logic lab=COMPARE_LOW}
C {devices/lab_pin.sym} 120 500 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS switches, because an NMOS at VDD 1.62 V cannot pass 1.5 V} 190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MDUMMYLOW L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l13 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 80 700 2 0 {name=l14 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 730 0 0 {name=l15 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 120 700 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {half-size dummy takes back the switch's channel charge, so the weak-inversion tap is not kicked when the switch opens} 190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MCORELOW L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l17 sig_type=std_logic lab=VDD_TAP_LOW}
C {devices/lab_pin.sym} 80 900 2 0 {name=l18 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 930 0 0 {name=l19 sig_type=std_logic lab=COMPARE_LOW}
C {devices/lab_pin.sym} 120 900 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MIOHIGH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l21 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 80 1100 2 0 {name=l22 sig_type=std_logic lab=SELECT}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l23 sig_type=std_logic lab=COMPARE_HIGH}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MDUMMYHIGH L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l25 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 80 1300 2 0 {name=l26 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l27 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MCOREHIGH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l29 sig_type=std_logic lab=VDD_TAP_HIGH}
C {devices/lab_pin.sym} 80 1500 2 0 {name=l30 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l31 sig_type=std_logic lab=COMPARE_HIGH}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l32 sig_type=std_logic lab=VDD}
