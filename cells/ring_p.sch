v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 160 -200 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} 320 -200 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 480 -200 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP0 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=head0}
C {devices/lab_pin.sym} 80 100 2 0 {name=l2 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {weak pull-up switch, lvt and 0.6 um like the pull-up's switched device} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=ML0 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 300 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 330 0 0 {name=l7 sig_type=std_logic lab=head0}
C {devices/lab_pin.sym} 120 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {held on by VSS, so the switch's source never floats} 190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 80 500 2 0 {name=l10 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 120 530 0 0 {name=l11 sig_type=std_logic lab=enable_foot}
C {devices/lab_pin.sym} 120 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {strong pull-down} 190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MC0 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 700 2 0 {name=l14 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 120 730 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 700 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gate capacitor sets the period} 190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MP1 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l17 sig_type=std_logic lab=head1}
C {devices/lab_pin.sym} 80 900 2 0 {name=l18 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 120 930 0 0 {name=l19 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 120 900 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1100 0 0 {name=ML1 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1100 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l23 sig_type=std_logic lab=head1}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l25 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 80 1300 2 0 {name=l26 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MC1 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1500 2 0 {name=l30 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1700 0 0 {name=MP2 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l33 sig_type=std_logic lab=head2}
C {devices/lab_pin.sym} 80 1700 2 0 {name=l34 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l35 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1900 0 0 {name=ML2 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1900 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l39 sig_type=std_logic lab=head2}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l41 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 80 2100 2 0 {name=l42 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MC2 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2300 2 0 {name=l46 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2500 0 0 {name=MP3 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2470 0 0 {name=l49 sig_type=std_logic lab=head3}
C {devices/lab_pin.sym} 80 2500 2 0 {name=l50 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 120 2530 0 0 {name=l51 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 120 2500 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2700 0 0 {name=ML3 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2670 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2700 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2730 0 0 {name=l55 sig_type=std_logic lab=head3}
C {devices/lab_pin.sym} 120 2700 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2870 0 0 {name=l57 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 80 2900 2 0 {name=l58 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 120 2930 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2900 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 3100 0 0 {name=MC3 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 3100 2 0 {name=l62 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 3100 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 100 0 0 {name=MP4 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l65 sig_type=std_logic lab=head4}
C {devices/lab_pin.sym} 500 100 2 0 {name=l66 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 540 130 0 0 {name=l67 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 540 100 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=ML4 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 300 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 330 0 0 {name=l71 sig_type=std_logic lab=head4}
C {devices/lab_pin.sym} 540 300 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=l73 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 500 500 2 0 {name=l74 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 540 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MC4 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 700 2 0 {name=l78 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 540 730 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 900 0 0 {name=MP5 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l81 sig_type=std_logic lab=head5}
C {devices/lab_pin.sym} 500 900 2 0 {name=l82 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 540 930 0 0 {name=l83 sig_type=std_logic lab=ring5}
C {devices/lab_pin.sym} 540 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1100 0 0 {name=ML5 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1100 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l87 sig_type=std_logic lab=head5}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l89 sig_type=std_logic lab=ring5}
C {devices/lab_pin.sym} 500 1300 2 0 {name=l90 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MC5 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1500 2 0 {name=l94 sig_type=std_logic lab=ring5}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1700 0 0 {name=MP6 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l97 sig_type=std_logic lab=head6}
C {devices/lab_pin.sym} 500 1700 2 0 {name=l98 sig_type=std_logic lab=ring5}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l99 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1900 0 0 {name=ML6 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1900 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1930 0 0 {name=l103 sig_type=std_logic lab=head6}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l105 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 500 2100 2 0 {name=l106 sig_type=std_logic lab=ring5}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2300 0 0 {name=MC6 L=1.78 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2300 2 0 {name=l110 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 540 2330 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2300 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2470 0 0 {name=l113 sig_type=std_logic lab=enable_foot}
C {devices/lab_pin.sym} 500 2500 2 0 {name=l114 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 2530 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2500 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2700 0 0 {name=MCFOOT L=1.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2670 0 0 {name=l117 sig_type=std_logic lab=enable_foot}
C {devices/lab_pin.sym} 500 2700 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 2730 0 0 {name=l119 sig_type=std_logic lab=enable_foot}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {channel capacitance on enable_foot, which floats while ring6 is low, so the kick of EN falling stays under 0.1 V} 610 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2900 0 0 {name=MPEN L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2870 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2900 2 0 {name=l122 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 2930 0 0 {name=l123 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 540 2900 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {holds ring0 high while EN is low, so every stage rests at a rail} 610 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3100 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3070 0 0 {name=l125 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 500 3100 2 0 {name=l126 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 540 3130 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 3100 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {output buffer} 610 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 2 0 {name=l130 sig_type=std_logic lab=ring6}
C {devices/lab_pin.sym} 960 130 0 0 {name=l131 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 960 100 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 0 {name=l133 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 300 2 0 {name=l134 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 960 330 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 500 0 0 {name=MBP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 470 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 500 2 0 {name=l138 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 960 530 0 0 {name=l139 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 960 500 0 0 {name=l140 sig_type=std_logic lab=VDD}
