v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} 160 -200 0 0 {name=p2 lab=VN}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=VP}
C {devices/opin.sym} 480 -200 0 0 {name=p4 lab=TAP_HIGH_BOUNDARY}
C {devices/opin.sym} 640 -200 0 0 {name=p5 lab=TAP_LOW_BOUNDARY}
C {devices/iopin.sym} 800 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 960 -200 0 0 {name=p7 lab=VDDIO}
C {devices/iopin.sym} 1120 -200 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 80 100 2 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 300 2 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 330 0 0 {name=l7 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 120 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MSHNa L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 80 500 2 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 530 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {enable shifter, slow on purpose. Weak switches and wide cascodes keep each output within a few hundred mV of its middle node through an edge. The NMOS cascodes sit in deep n-well with bulk on source, so their source stays near VN less one threshold at the start of an edge.} 190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MSHNCa L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l13 sig_type=std_logic lab=shift_diode_a}
C {devices/lab_pin.sym} 80 700 2 0 {name=l14 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 730 0 0 {name=l15 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 120 700 0 0 {name=l16 sig_type=std_logic lab=shift_foot_a}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MSHPCa L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l17 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 80 900 2 0 {name=l18 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 120 930 0 0 {name=l19 sig_type=std_logic lab=shift_mid_a}
C {devices/lab_pin.sym} 120 900 0 0 {name=l20 sig_type=std_logic lab=shift_out_a}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MSHPa L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l21 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 80 1100 2 0 {name=l22 sig_type=std_logic lab=shift_out_b}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l23 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l24 sig_type=std_logic lab=VDDIO}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MSHNb L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l25 sig_type=std_logic lab=shift_foot_b}
C {devices/lab_pin.sym} 80 1300 2 0 {name=l26 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MSHNCb L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l29 sig_type=std_logic lab=shift_diode_b}
C {devices/lab_pin.sym} 80 1500 2 0 {name=l30 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l31 sig_type=std_logic lab=shift_foot_b}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l32 sig_type=std_logic lab=shift_foot_b}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MSHPCb L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l33 sig_type=std_logic lab=shift_out_b}
C {devices/lab_pin.sym} 500 100 2 0 {name=l34 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 540 130 0 0 {name=l35 sig_type=std_logic lab=shift_mid_b}
C {devices/lab_pin.sym} 540 100 0 0 {name=l36 sig_type=std_logic lab=shift_out_b}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MSHPb L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l37 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 500 300 2 0 {name=l38 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 540 330 0 0 {name=l39 sig_type=std_logic lab=shift_out_b}
C {devices/lab_pin.sym} 540 300 0 0 {name=l40 sig_type=std_logic lab=VDDIO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 0 0 {name=CSHA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l41 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 520 530 0 0 {name=l42 sig_type=std_logic lab=shift_out_a}
T {pulls shift_out_a to VDDIO when VDDIO rises first} 610 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=CSHB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l43 sig_type=std_logic lab=shift_out_b}
C {devices/lab_pin.sym} 520 730 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MTOP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l45 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 500 900 2 0 {name=l46 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 540 930 0 0 {name=l47 sig_type=std_logic lab=switch_mid}
C {devices/lab_pin.sym} 540 900 0 0 {name=l48 sig_type=std_logic lab=VDDIO}
T {top switch, narrow to limit the string charging current; XMTOPC long lvt for low leakage into VP} 610 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1100 0 0 {name=MTOPC L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l49 sig_type=std_logic lab=switch_mid}
C {devices/lab_pin.sym} 500 1100 2 0 {name=l50 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l51 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l52 sig_type=std_logic lab=switch_mid}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MKEEP L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l53 sig_type=std_logic lab=switch_mid}
C {devices/lab_pin.sym} 500 1300 2 0 {name=l54 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l55 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l56 sig_type=std_logic lab=VP}
T {keeper in deep n-well, long so it leaks little into VP while the switch is on} 610 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1500 0 0 {name=MSTR1 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l57 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 500 1500 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l60 sig_type=std_logic lab=string1}
T {identical lvt diodes in their own n-wells, wide for settling speed} 610 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 100 0 0 {name=MSTR2 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l61 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 920 100 2 0 {name=l62 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 960 130 0 0 {name=l63 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 960 100 0 0 {name=l64 sig_type=std_logic lab=string2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 300 0 0 {name=MSTR3 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 0 {name=l65 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 920 300 2 0 {name=l66 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 960 330 0 0 {name=l67 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 960 300 0 0 {name=l68 sig_type=std_logic lab=string3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 500 0 0 {name=MSTR4 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 470 0 0 {name=l69 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 920 500 2 0 {name=l70 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 960 530 0 0 {name=l71 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 960 500 0 0 {name=l72 sig_type=std_logic lab=string4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 700 0 0 {name=MSTR5 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 0 {name=l73 sig_type=std_logic lab=string5}
C {devices/lab_pin.sym} 920 700 2 0 {name=l74 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 960 730 0 0 {name=l75 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 960 700 0 0 {name=l76 sig_type=std_logic lab=string5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 900 0 0 {name=MSTR6 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 870 0 0 {name=l77 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 920 900 2 0 {name=l78 sig_type=std_logic lab=string5}
C {devices/lab_pin.sym} 960 930 0 0 {name=l79 sig_type=std_logic lab=string5}
C {devices/lab_pin.sym} 960 900 0 0 {name=l80 sig_type=std_logic lab=string6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1100 0 0 {name=MSTR7 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l81 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 920 1100 2 0 {name=l82 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l83 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l84 sig_type=std_logic lab=string7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1300 0 0 {name=MSTR8 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l85 sig_type=std_logic lab=string8}
C {devices/lab_pin.sym} 920 1300 2 0 {name=l86 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l87 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l88 sig_type=std_logic lab=string8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1500 0 0 {name=MSTR9 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l89 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 920 1500 2 0 {name=l90 sig_type=std_logic lab=string8}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l91 sig_type=std_logic lab=string8}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l92 sig_type=std_logic lab=string9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 100 0 0 {name=MSTR10 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l93 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 1340 100 2 0 {name=l94 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l95 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l96 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 300 0 0 {name=MSTR11 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l97 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 1340 300 2 0 {name=l98 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l99 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l100 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 500 0 0 {name=MSTR12 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l101 sig_type=std_logic lab=string12}
C {devices/lab_pin.sym} 1340 500 2 0 {name=l102 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l103 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l104 sig_type=std_logic lab=string12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 700 0 0 {name=MSTR13 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l105 sig_type=std_logic lab=string13}
C {devices/lab_pin.sym} 1340 700 2 0 {name=l106 sig_type=std_logic lab=string12}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l107 sig_type=std_logic lab=string12}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l108 sig_type=std_logic lab=string13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 900 0 0 {name=MSTR14 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l109 sig_type=std_logic lab=string14}
C {devices/lab_pin.sym} 1340 900 2 0 {name=l110 sig_type=std_logic lab=string13}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l111 sig_type=std_logic lab=string13}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l112 sig_type=std_logic lab=string14}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1100 0 0 {name=MSTR15 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 0 {name=l113 sig_type=std_logic lab=string15}
C {devices/lab_pin.sym} 1340 1100 2 0 {name=l114 sig_type=std_logic lab=string14}
C {devices/lab_pin.sym} 1380 1130 0 0 {name=l115 sig_type=std_logic lab=string14}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l116 sig_type=std_logic lab=string15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1300 0 0 {name=MSTR16 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 0 {name=l117 sig_type=std_logic lab=string16}
C {devices/lab_pin.sym} 1340 1300 2 0 {name=l118 sig_type=std_logic lab=string15}
C {devices/lab_pin.sym} 1380 1330 0 0 {name=l119 sig_type=std_logic lab=string15}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l120 sig_type=std_logic lab=string16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1500 0 0 {name=MSTR17 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l121 sig_type=std_logic lab=string17}
C {devices/lab_pin.sym} 1340 1500 2 0 {name=l122 sig_type=std_logic lab=string16}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l123 sig_type=std_logic lab=string16}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l124 sig_type=std_logic lab=string17}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 100 0 0 {name=MSTR18 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l125 sig_type=std_logic lab=string18}
C {devices/lab_pin.sym} 1760 100 2 0 {name=l126 sig_type=std_logic lab=string17}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l127 sig_type=std_logic lab=string17}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l128 sig_type=std_logic lab=string18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 300 0 0 {name=MSTR19 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l129 sig_type=std_logic lab=string19}
C {devices/lab_pin.sym} 1760 300 2 0 {name=l130 sig_type=std_logic lab=string18}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l131 sig_type=std_logic lab=string18}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l132 sig_type=std_logic lab=string19}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 500 0 0 {name=MSTR20 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l133 sig_type=std_logic lab=string20}
C {devices/lab_pin.sym} 1760 500 2 0 {name=l134 sig_type=std_logic lab=string19}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l135 sig_type=std_logic lab=string19}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l136 sig_type=std_logic lab=string20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 700 0 0 {name=MSTR21 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l137 sig_type=std_logic lab=string21}
C {devices/lab_pin.sym} 1760 700 2 0 {name=l138 sig_type=std_logic lab=string20}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l139 sig_type=std_logic lab=string20}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l140 sig_type=std_logic lab=string21}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 900 0 0 {name=MSTR22 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l141 sig_type=std_logic lab=string22}
C {devices/lab_pin.sym} 1760 900 2 0 {name=l142 sig_type=std_logic lab=string21}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l143 sig_type=std_logic lab=string21}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l144 sig_type=std_logic lab=string22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1100 0 0 {name=MSTR23 L=0.35 W=14.4 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l145 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 1760 1100 2 0 {name=l146 sig_type=std_logic lab=string22}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l147 sig_type=std_logic lab=string22}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l148 sig_type=std_logic lab=string_top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MCLAMPa L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l149 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 2180 100 2 0 {name=l150 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l151 sig_type=std_logic lab=shift_out_a}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l152 sig_type=std_logic lab=shift_out_a}
T {output floor at VN less one threshold, because leakage alone can pull a low output under VDDIO minus 2.2 V. Deep n-well, bulk on source.} 2290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=MCLAMPb L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l153 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 2180 300 2 0 {name=l154 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l155 sig_type=std_logic lab=shift_out_b}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l156 sig_type=std_logic lab=shift_out_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 500 0 0 {name=CFOOTA model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l157 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {foot capacitors absorb the switch charge, so no cascode gate sees more than 2.2 V} 2290 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CFOOTB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l159 sig_type=std_logic lab=shift_foot_b}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 900 0 0 {name=CSWITCH model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l161 sig_type=std_logic lab=switch_mid}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {holds switch_mid against the gate kick of XMTOP and XMKEEP} 2290 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MDOWNC L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l163 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 2580 100 2 0 {name=l164 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l165 sig_type=std_logic lab=down_foot}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l166 sig_type=std_logic lab=down_foot}
T {string pull-down, gated by shift_foot_a, with or without VDD. Cascode in deep n-well, bulk on source. shift_foot_a starts to rise while the top switch is still on, so the switch is long and the cascode wide: the crowbar current is then small and down_foot stays near VN less one threshold. CDOWN holds down_foot against the switch gate, which lifted it to 2.16 V.} 2690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MDOWN L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l167 sig_type=std_logic lab=down_foot}
C {devices/lab_pin.sym} 2580 300 2 0 {name=l168 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=CTOP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l171 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l172 sig_type=std_logic lab=EN}
T {bottom plate on EN, so the rising EN lifts string_top about half a volt before the top switch conducts. XMTOPC otherwise held switch_mid at VP plus its threshold over a string still at 0 V.} 2690 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 500 0 0 {name=CDOWN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l900 sig_type=std_logic lab=down_foot}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l901 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 100 0 0 {name=MLEAK L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l902 sig_type=std_logic lab=down_foot}
C {devices/lab_pin.sym} 2980 100 2 0 {name=l903 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l904 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l905 sig_type=std_logic lab=VSS}
T {off lvt leaker, a hundred times the cascode's own leakage, so down_foot rests about 0.2 V under VN instead of at VN, which left no room for the kicks on XMDOWN at VDDIO 3.6 V. Its nA come through the top switch and do not move the taps.} 3090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MCENB L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l906 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 300 2 0 {name=l907 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l908 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l909 sig_type=std_logic lab=VDD}
T {channel capacitance on enable_b, inverted while it is low, so the inverter's own Miller charge does not pull it below VSS when EN falls; shift_foot_b rests near VN then, 2.09 V at VDDIO 3.6 V} 3090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MSHDIODEa L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l910 sig_type=std_logic lab=shift_mid_a}
C {devices/lab_pin.sym} 3380 100 2 0 {name=l911 sig_type=std_logic lab=shift_mid_a}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l912 sig_type=std_logic lab=shift_diode_a}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l913 sig_type=std_logic lab=shift_diode_a}
T {diodes in deep n-well, bulk on source, between each middle node and its NMOS cascode. They hold shift_mid a threshold above the foot through an edge, so the PMOS cascode no longer sees VP plus its own threshold from drain to source at slow PMOS and 0 C.} 3490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MSHDIODEb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l914 sig_type=std_logic lab=shift_mid_b}
C {devices/lab_pin.sym} 3380 300 2 0 {name=l915 sig_type=std_logic lab=shift_mid_b}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l916 sig_type=std_logic lab=shift_diode_b}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l917 sig_type=std_logic lab=shift_diode_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 500 0 0 {name=MSHLEAKa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 470 0 0 {name=l918 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 3380 500 2 0 {name=l919 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 530 0 0 {name=l920 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l921 sig_type=std_logic lab=VSS}
T {off lvt leakers keep each foot about 0.1 V under VN while its switch is off. The wide cascode's own leakage lifted it above VN at 70 C, so an undershoot of EN put 2.21 V on XMSHNa. Tens of pA in idle.} 3490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 700 0 0 {name=MSHLEAKb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l922 sig_type=std_logic lab=shift_foot_b}
C {devices/lab_pin.sym} 3380 700 2 0 {name=l923 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 730 0 0 {name=l924 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 700 0 0 {name=l925 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 900 0 0 {name=MHIGHDOWN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 870 0 0 {name=l926 sig_type=std_logic lab=TAP_HIGH_BOUNDARY}
C {devices/lab_pin.sym} 3380 900 2 0 {name=l927 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 3420 930 0 0 {name=l928 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 900 0 0 {name=l929 sig_type=std_logic lab=VSS}
T {tap pull-downs, gated with the string's. A string discharged from its top couples each tap down by its own share of VDDIO, so taps that had not yet settled went to -0.3 V. Short, so the channel charge does not kick the taps when EN rises.} 3490 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1100 0 0 {name=MLOWDOWN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1070 0 0 {name=l930 sig_type=std_logic lab=TAP_LOW_BOUNDARY}
C {devices/lab_pin.sym} 3380 1100 2 0 {name=l931 sig_type=std_logic lab=shift_foot_a}
C {devices/lab_pin.sym} 3420 1130 0 0 {name=l932 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1100 0 0 {name=l933 sig_type=std_logic lab=VSS}
