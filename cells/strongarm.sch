v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=CLK}
C {devices/ipin.sym} 160 -200 0 0 {name=p7 lab=INP}
C {devices/ipin.sym} 320 -200 0 0 {name=p8 lab=INN}
C {devices/opin.sym} 480 -200 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} 640 -200 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} 800 -200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 960 -200 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MTAIL L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 100 2 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {long and narrow, so the input pair integrates at low overdrive; a 4/0.15 um tail emptied both diff nodes in 0.4 ns and left the offset to the latch nmos} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MINP L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l5 sig_type=std_logic lab=diff_p}
C {devices/lab_pin.sym} 80 300 2 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 120 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 4 um2 each, sized for offset} 190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MINN L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=diff_n}
C {devices/lab_pin.sym} 80 500 2 0 {name=l10 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 120 530 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches MINP} 190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MLNP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l13 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 80 700 2 0 {name=l14 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 730 0 0 {name=l15 sig_type=std_logic lab=diff_p}
C {devices/lab_pin.sym} 120 700 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch nmos; behind the slow tail its share of the offset is 3.8 mV at ss, and 4/0.5 um lifted the reset overshoot to 2.19 V at ff} 190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MLNN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l17 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 80 900 2 0 {name=l18 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 930 0 0 {name=l19 sig_type=std_logic lab=diff_n}
C {devices/lab_pin.sym} 120 900 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MLNP} 190 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MLPP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1100 2 0 {name=l22 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l23 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {latch pmos; it conducts only once the nmos pair has split the nodes, so its share of the offset is under 0.1 mV} 190 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MLPN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1300 2 0 {name=l26 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l27 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matches MLPP} 190 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MRLP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1500 2 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l31 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {precharge, short for a fast reset; off while deciding, so its mismatch adds 0.2 mV} 190 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MRLN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1700 2 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l35 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {matches MRLP} 190 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1900 0 0 {name=MRDP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1900 2 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l39 sig_type=std_logic lab=diff_p}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {diff node precharge, as MRLP} 190 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2100 0 0 {name=MRDN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2100 2 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l43 sig_type=std_logic lab=diff_n}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {matches MRDP} 190 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MCLP L=1.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2300 2 0 {name=l46 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gate capacitors on both latch nodes; on reset the rising side couples the high side through the 2/0.5 um latch devices, which lifted it 0.24 V above VDD without them} 190 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2500 0 0 {name=MCLN L=1.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2470 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2500 2 0 {name=l50 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 120 2530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches MCLP} 190 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2700 0 0 {name=CINP model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2670 0 0 {name=l53 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 100 2730 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {port capacitors hold a tap while the switch is open; with the hold capacitors they make the 2 pF of the first cut, so the string settles as before} 190 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2900 0 0 {name=CINN model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2870 0 0 {name=l55 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 100 2930 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches CINP} 190 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3100 0 0 {name=MBNp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l57 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 80 3100 2 0 {name=l58 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 3100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {decide inverters of minimum size; they switch after the latch has split, so their mismatch adds nothing measurable} 190 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MBPp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 100 2 0 {name=l62 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 540 130 0 0 {name=l63 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 540 100 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {twice the nmos width, for a trip point near mid-rail} 610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MBNn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l65 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 500 300 2 0 {name=l66 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {matches MBNp} 610 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MBPn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 500 2 0 {name=l70 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 530 0 0 {name=l71 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 540 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {matches MBPp} 610 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MSETP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 700 2 0 {name=l74 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 540 730 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {set-reset latch of single devices on each node, because the inner node of a NOR stack floated 0.22 V above VDD} 610 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MSETN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 900 2 0 {name=l78 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 540 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {matches MSETP} 610 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MHOLDNP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 1100 2 0 {name=l82 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {hold nmos of minimum width, so a set device overrides it} 610 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MHOLDPP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1300 2 0 {name=l86 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l87 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {hold PMOS of minimum width, so a set device overrides it; short, because a long one drew its channel charge from the low output as it turned on} 610 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MHOLDNN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 1500 2 0 {name=l90 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {matches MHOLDNP} 610 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=MHOLDPN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1700 2 0 {name=l94 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l95 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {matches MHOLDPP} 610 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MCOP L=1.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1900 2 0 {name=l98 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 1930 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {equal output loads hold the latch's coupling under 50 mV} 610 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MCON L=1.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2100 2 0 {name=l102 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {matches MCOP} 610 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 100 0 0 {name=MISOP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 70 0 0 {name=l105 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l106 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 130 0 0 {name=l107 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {isolation switches open as CLK rises, before the slow tail draws the input pair's channel charge, so the kick stays off the taps and VREF; pmos, because an nmos at VDD 1.62 V cannot pass 1.5 V; 1/0.15 um settles the hold node to 0.4 mV at ss before the second compare} 1730 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MISON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l109 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l110 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l111 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {matches MISOP} 1730 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 500 0 0 {name=CHOLDP model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 0 {name=l113 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1640 530 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {hold capacitors take the input pair's channel charge while the switches are open; 1 pF each leaves 1.5 mV of kick on a tap at ff} 1730 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 700 0 0 {name=CHOLDN model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 670 0 0 {name=l115 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1640 730 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {matches CHOLDP} 1730 690 0 0 0.2 0.2 {}
