v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=DIN}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=OE}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=NCODE0}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=NCODE1}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=NCODE2}
C {devices/ipin.sym} -300 -250 0 0 {name=p5 lab=PCODE0}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=PCODE1}
C {devices/ipin.sym} -300 -190 0 0 {name=p7 lab=PCODE2}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=NG0}
C {devices/opin.sym} -300 -130 0 0 {name=p9 lab=NG1}
C {devices/opin.sym} -300 -100 0 0 {name=p10 lab=NG2}
C {devices/opin.sym} -300 -70 0 0 {name=p11 lab=PI0}
C {devices/opin.sym} -300 -40 0 0 {name=p12 lab=PI1}
C {devices/opin.sym} -300 -10 0 0 {name=p13 lab=PI2}
C {devices/opin.sym} -300 20 0 0 {name=p14 lab=PIB0}
C {devices/opin.sym} -300 50 0 0 {name=p15 lab=PIB1}
C {devices/opin.sym} -300 80 0 0 {name=p16 lab=PIB2}
C {devices/ipin.sym} -300 90 0 0 {name=p19 lab=OFF0}
C {devices/ipin.sym} -300 100 0 0 {name=p20 lab=OFF1}
C {devices/ipin.sym} -300 105 0 0 {name=p21 lab=OFF2}
C {devices/iopin.sym} -300 110 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -300 140 0 0 {name=p18 lab=VSS}
T {pull-down turn-on waits until every shifter reports its pull-up off} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 0 {name=l1 lab=data_b}
C {devices/lab_pin.sym} 140 330 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 100 300 0 0 {name=l3 lab=DIN}
C {devices/lab_pin.sym} 140 300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 260 330 0 0 {name=l6 lab=data_b}
C {devices/lab_pin.sym} 220 300 0 0 {name=l7 lab=DIN}
C {devices/lab_pin.sym} 260 300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M64 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l55 lab=data_b}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l56 lab=VSS}
T {gate loads on the two nodes that DIN drives, so a 5 ps DIN edge couples less than 0.15 V past a rail} 1660 375 0 0 0.15 0.15 {}
T {pull-down and pull-up enables} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 0 {name=l57 lab=down_b_stack1}
C {devices/lab_pin.sym} 140 630 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 100 600 0 0 {name=l59 lab=OE}
C {devices/lab_pin.sym} 140 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l61 lab=down_b}
C {devices/lab_pin.sym} 260 630 0 0 {name=l62 lab=down_b_stack1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l63 lab=data_b}
C {devices/lab_pin.sym} 260 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l65 lab=down}
C {devices/lab_pin.sym} 380 630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l67 lab=ready_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 500 630 0 0 {name=l70 lab=down_b}
C {devices/lab_pin.sym} 460 600 0 0 {name=l71 lab=OE}
C {devices/lab_pin.sym} 500 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l74 lab=down_b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l75 lab=data_b}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=VDD}
T {fast pull-down turn-off on a rising edge} 580 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M16 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l77 lab=down_stack}
C {devices/lab_pin.sym} 740 630 0 0 {name=l78 lab=down}
C {devices/lab_pin.sym} 700 600 0 0 {name=l79 lab=ready_b}
C {devices/lab_pin.sym} 740 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l81 lab=down}
C {devices/lab_pin.sym} 860 630 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l83 lab=down_b}
C {devices/lab_pin.sym} 860 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M18 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 980 630 0 0 {name=l86 lab=down_stack}
C {devices/lab_pin.sym} 940 600 0 0 {name=l87 lab=down_b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l89 lab=up_b_stack1}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l91 lab=OE}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l93 lab=up_b}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l94 lab=up_b_stack1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l95 lab=DIN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 600 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l98 lab=up_b}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l99 lab=OE}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l102 lab=up_b}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l103 lab=DIN}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M23 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l105 lab=up}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l107 lab=up_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=M24 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l110 lab=up}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l111 lab=up_b}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 900 0 0 {name=M65 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 140 930 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 100 900 0 0 {name=l115 lab=up_b}
C {devices/lab_pin.sym} 140 900 0 0 {name=l116 lab=VSS}
T {segment 0: the code bit sits at the foot of each nand, so a disabled bit's middle node is tied to VSS} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1200 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l117 lab=NG0_b_stack1}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l119 lab=NCODE0}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l121 lab=NG0_b}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l122 lab=NG0_b_stack1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l123 lab=down}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l126 lab=NG0_b}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l127 lab=down}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l130 lab=NG0_b}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l131 lab=NCODE0}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l133 lab=NG0}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l135 lab=NG0_b}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l136 lab=VSS}
T {fast turn-off of the pull-down} 580 1275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l138 lab=NG0}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l139 lab=NG0_b}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l140 lab=VDD}
T {sized for the drawn NG lines, so NG rises over about half a nanosecond and the pull-down current ramps} 700 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l141 lab=PIB0_stack1}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l143 lab=PCODE0}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l145 lab=PIB0}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l146 lab=PIB0_stack1}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l147 lab=up}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=M33 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l150 lab=PIB0}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l151 lab=up}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l154 lab=PIB0}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l155 lab=PCODE0}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=M35 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l157 lab=PI0}
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l159 lab=PIB0}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M36 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l162 lab=PI0}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l163 lab=PIB0}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l164 lab=VDD}
T {segment 1} 0 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1500 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1470 0 0 {name=l165 lab=NG1_b_stack1}
C {devices/lab_pin.sym} 140 1530 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l167 lab=NCODE1}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l169 lab=NG1_b}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l170 lab=NG1_b_stack1}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l171 lab=down}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1500 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 380 1530 0 0 {name=l174 lab=NG1_b}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l175 lab=down}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1500 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l178 lab=NG1_b}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l179 lab=NCODE1}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l181 lab=NG1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l183 lab=NG1_b}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=M42 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l186 lab=NG1}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l187 lab=NG1_b}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=M43 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l189 lab=PIB1_stack1}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l191 lab=PCODE1}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=M44 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l193 lab=PIB1}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l194 lab=PIB1_stack1}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l195 lab=up}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1500 0 0 {name=M45 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l198 lab=PIB1}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l199 lab=up}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l202 lab=PIB1}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l203 lab=PCODE1}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1500 0 0 {name=M47 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1470 0 0 {name=l205 lab=PI1}
C {devices/lab_pin.sym} 1340 1530 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l207 lab=PIB1}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=M48 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1460 1530 0 0 {name=l210 lab=PI1}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l211 lab=PIB1}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l212 lab=VDD}
T {segment 2} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1800 0 0 {name=M49 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1770 0 0 {name=l213 lab=NG2_b_stack1}
C {devices/lab_pin.sym} 140 1830 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l215 lab=NCODE2}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 1800 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l217 lab=NG2_b}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l218 lab=NG2_b_stack1}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l219 lab=down}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1800 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1770 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 380 1830 0 0 {name=l222 lab=NG2_b}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l223 lab=down}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1800 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l226 lab=NG2_b}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l227 lab=NCODE2}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M53 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l229 lab=NG2}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l231 lab=NG2_b}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=M54 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l234 lab=NG2}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l235 lab=NG2_b}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=M55 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l237 lab=PIB2_stack1}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l239 lab=PCODE2}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l241 lab=PIB2}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l242 lab=PIB2_stack1}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l243 lab=up}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=M57 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l246 lab=PIB2}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l247 lab=up}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M58 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l250 lab=PIB2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l251 lab=PCODE2}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1800 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1770 0 0 {name=l253 lab=PI2}
C {devices/lab_pin.sym} 1340 1830 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l255 lab=PIB2}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=M60 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l258 lab=PI2}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l259 lab=PIB2}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=M66 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l261 lab=ready_b}
C {devices/lab_pin.sym} 380 330 0 0 {name=l262 lab=ready_b_stack1}
C {devices/lab_pin.sym} 340 300 0 0 {name=l263 lab=OFF0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M67 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l265 lab=ready_b_stack1}
C {devices/lab_pin.sym} 500 330 0 0 {name=l266 lab=ready_b_stack2}
C {devices/lab_pin.sym} 460 300 0 0 {name=l267 lab=OFF1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M68 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l269 lab=ready_b_stack2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l271 lab=OFF2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 740 330 0 0 {name=l274 lab=ready_b}
C {devices/lab_pin.sym} 700 300 0 0 {name=l275 lab=OFF0}
C {devices/lab_pin.sym} 740 300 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 860 330 0 0 {name=l278 lab=ready_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l279 lab=OFF1}
C {devices/lab_pin.sym} 860 300 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 980 330 0 0 {name=l282 lab=ready_b}
C {devices/lab_pin.sym} 940 300 0 0 {name=l283 lab=OFF2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l284 lab=VDD}
T {and of the three release flags; down is a nor of its inverse and the data request, one stage after the flags} 340 375 0 0 0.15 0.15 {}
T {PIB nand pull-down and PI inverter widened, because each line now also drives a shifter's 0.2 pF edge kick} 820 1245 0 0 0.15 0.15 {}
T {6 um, so up falls fast into the three PIB nands and the pull-up is released early} 1540 645 0 0 0.15 0.15 {}
T {4 um, so up_b rises fast on a falling DIN} 1420 675 0 0 0.15 0.15 {}
T {8 um, so PIB rises fast into its edge kick and the shifter's 6 um b foot} 1060 1275 0 0 0.15 0.15 {}
