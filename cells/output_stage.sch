v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=PG0}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=PG1}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=PG2}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=NG0}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=NG1}
C {devices/ipin.sym} -300 -250 0 0 {name=p5 lab=NG2}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=VN}
C {devices/ipin.sym} -300 -190 0 0 {name=p7 lab=VP}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=PAD}
C {devices/iopin.sym} -300 -130 0 0 {name=p9 lab=VDDIO}
C {devices/iopin.sym} -300 -100 0 0 {name=p10 lab=VSS}
T {unit 0, segment 0: seven identical units, 1, 2 and 4 to a segment} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 300 0 0 {name=M1 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 0 {name=l1 lab=VDDIO}
C {devices/lab_pin.sym} 140 330 0 0 {name=l2 lab=up_mid0}
C {devices/lab_pin.sym} 100 300 0 0 {name=l3 lab=PG0}
C {devices/lab_pin.sym} 140 300 0 0 {name=l4 lab=VDDIO}
T {0.6 um keeps lvt leakage low; 48 um, because the gate drive from VPS leaves the width slack and each um loads PG and leaks} 100 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=M2 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l5 lab=up_mid0}
C {devices/lab_pin.sym} 260 330 0 0 {name=l6 lab=up_drain0}
C {devices/lab_pin.sym} 220 300 0 0 {name=l7 lab=VP}
C {devices/lab_pin.sym} 260 300 0 0 {name=l8 lab=VDDIO}
T {n-well on VDDIO, so the off cascode leaks little while the pad is low; widened to offset the body effect at the start of a rise} 220 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 300 0 0 {name=M3 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l9 lab=PAD}
C {devices/lab_pin.sym} 380 330 0 0 {name=l10 lab=down_mid0}
C {devices/lab_pin.sym} 340 300 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l12 lab=down_mid0}
T {deep n-well, bulk on source} 340 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M4 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l13 lab=down_mid0}
C {devices/lab_pin.sym} 500 330 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l15 lab=NG0}
C {devices/lab_pin.sym} 500 300 0 0 {name=l16 lab=VSS}
T {matches the pull-up unit at tt} 460 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l17 lab=VDDIO}
C {devices/lab_pin.sym} 620 330 0 0 {name=l18 lab=up_mid0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 lab=VN}
C {devices/lab_pin.sym} 620 300 0 0 {name=l20 lab=up_mid0}
T {keeper, long and regular Vt so it holds up_mid near VP without feeding the cascode} 580 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M6 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l21 lab=down_mid0}
C {devices/lab_pin.sym} 740 330 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l23 lab=VP}
C {devices/lab_pin.sym} 740 300 0 0 {name=l24 lab=down_mid0}
T {keeper, lvt and long so it conducts only above about 2.1 V at ff, 70 C} 700 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 270 0 0 {name=l25 lab=down_mid0}
C {devices/lab_pin.sym} 840 330 0 0 {name=l26 lab=VSS}
T {0.2 pF holds an off unit's down_mid against the pad's coupling through the cascode} 820 345 0 0 0.15 0.15 {}
T {unit 1, segment 1} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 600 0 0 {name=M7 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 0 {name=l27 lab=VDDIO}
C {devices/lab_pin.sym} 140 630 0 0 {name=l28 lab=up_mid1}
C {devices/lab_pin.sym} 100 600 0 0 {name=l29 lab=PG1}
C {devices/lab_pin.sym} 140 600 0 0 {name=l30 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 600 0 0 {name=M8 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l31 lab=up_mid1}
C {devices/lab_pin.sym} 260 630 0 0 {name=l32 lab=up_drain1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l33 lab=VP}
C {devices/lab_pin.sym} 260 600 0 0 {name=l34 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 600 0 0 {name=M9 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l35 lab=PAD}
C {devices/lab_pin.sym} 380 630 0 0 {name=l36 lab=down_mid1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l37 lab=VN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=down_mid1}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M10 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l39 lab=down_mid1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 460 600 0 0 {name=l41 lab=NG1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l43 lab=VDDIO}
C {devices/lab_pin.sym} 620 630 0 0 {name=l44 lab=up_mid1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 lab=VN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l46 lab=up_mid1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=M12 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l47 lab=down_mid1}
C {devices/lab_pin.sym} 740 630 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l49 lab=VP}
C {devices/lab_pin.sym} 740 600 0 0 {name=l50 lab=down_mid1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l51 lab=down_mid1}
C {devices/lab_pin.sym} 840 630 0 0 {name=l52 lab=VSS}
T {unit 2, segment 1} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 900 0 0 {name=M13 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 0 {name=l53 lab=VDDIO}
C {devices/lab_pin.sym} 140 930 0 0 {name=l54 lab=up_mid2}
C {devices/lab_pin.sym} 100 900 0 0 {name=l55 lab=PG1}
C {devices/lab_pin.sym} 140 900 0 0 {name=l56 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 900 0 0 {name=M14 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l57 lab=up_mid2}
C {devices/lab_pin.sym} 260 930 0 0 {name=l58 lab=up_drain2}
C {devices/lab_pin.sym} 220 900 0 0 {name=l59 lab=VP}
C {devices/lab_pin.sym} 260 900 0 0 {name=l60 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 900 0 0 {name=M15 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l61 lab=PAD}
C {devices/lab_pin.sym} 380 930 0 0 {name=l62 lab=down_mid2}
C {devices/lab_pin.sym} 340 900 0 0 {name=l63 lab=VN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l64 lab=down_mid2}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=M16 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l65 lab=down_mid2}
C {devices/lab_pin.sym} 500 930 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 460 900 0 0 {name=l67 lab=NG1}
C {devices/lab_pin.sym} 500 900 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l69 lab=VDDIO}
C {devices/lab_pin.sym} 620 930 0 0 {name=l70 lab=up_mid2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l71 lab=VN}
C {devices/lab_pin.sym} 620 900 0 0 {name=l72 lab=up_mid2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 900 0 0 {name=M18 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l73 lab=down_mid2}
C {devices/lab_pin.sym} 740 930 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 700 900 0 0 {name=l75 lab=VP}
C {devices/lab_pin.sym} 740 900 0 0 {name=l76 lab=down_mid2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 900 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 870 0 0 {name=l77 lab=down_mid2}
C {devices/lab_pin.sym} 840 930 0 0 {name=l78 lab=VSS}
T {unit 3, segment 2} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1200 0 0 {name=M19 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l79 lab=VDDIO}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l80 lab=up_mid3}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l81 lab=PG2}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l82 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1200 0 0 {name=M20 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l83 lab=up_mid3}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l84 lab=up_drain3}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l85 lab=VP}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l86 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1200 0 0 {name=M21 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l87 lab=PAD}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l88 lab=down_mid3}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l89 lab=VN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l90 lab=down_mid3}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=M22 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l91 lab=down_mid3}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l93 lab=NG2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l95 lab=VDDIO}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l96 lab=up_mid3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l97 lab=VN}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l98 lab=up_mid3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=M24 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l99 lab=down_mid3}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l101 lab=VP}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l102 lab=down_mid3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l103 lab=down_mid3}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l104 lab=VSS}
T {unit 4, segment 2} 0 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1500 0 0 {name=M25 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 1470 0 0 {name=l105 lab=VDDIO}
C {devices/lab_pin.sym} 140 1530 0 0 {name=l106 lab=up_mid4}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l107 lab=PG2}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l108 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1500 0 0 {name=M26 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l109 lab=up_mid4}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l110 lab=up_drain4}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l111 lab=VP}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l112 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1500 0 0 {name=M27 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l113 lab=PAD}
C {devices/lab_pin.sym} 380 1530 0 0 {name=l114 lab=down_mid4}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l115 lab=VN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l116 lab=down_mid4}
C {sky130_fd_pr/nfet_01v8.sym} 480 1500 0 0 {name=M28 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l117 lab=down_mid4}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l119 lab=NG2}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l121 lab=VDDIO}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l122 lab=up_mid4}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l123 lab=VN}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l124 lab=up_mid4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1500 0 0 {name=M30 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l125 lab=down_mid4}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l127 lab=VP}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l128 lab=down_mid4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1500 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l129 lab=down_mid4}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l130 lab=VSS}
T {unit 5, segment 2} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1800 0 0 {name=M31 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 1770 0 0 {name=l131 lab=VDDIO}
C {devices/lab_pin.sym} 140 1830 0 0 {name=l132 lab=up_mid5}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l133 lab=PG2}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l134 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1800 0 0 {name=M32 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l135 lab=up_mid5}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l136 lab=up_drain5}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l137 lab=VP}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l138 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1800 0 0 {name=M33 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1770 0 0 {name=l139 lab=PAD}
C {devices/lab_pin.sym} 380 1830 0 0 {name=l140 lab=down_mid5}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l141 lab=VN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l142 lab=down_mid5}
C {sky130_fd_pr/nfet_01v8.sym} 480 1800 0 0 {name=M34 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l143 lab=down_mid5}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l145 lab=NG2}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M35 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l147 lab=VDDIO}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l148 lab=up_mid5}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l149 lab=VN}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l150 lab=up_mid5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1800 0 0 {name=M36 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l151 lab=down_mid5}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l153 lab=VP}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l154 lab=down_mid5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1800 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l155 lab=down_mid5}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l156 lab=VSS}
T {unit 6, segment 2} 0 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2100 0 0 {name=M37 L=0.6 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 2070 0 0 {name=l157 lab=VDDIO}
C {devices/lab_pin.sym} 140 2130 0 0 {name=l158 lab=up_mid6}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l159 lab=PG2}
C {devices/lab_pin.sym} 140 2100 0 0 {name=l160 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2100 0 0 {name=M38 L=0.35 W=435 nf=87 mult=1 ad=63.8 as=63.8 pd=465.52 ps=465.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l161 lab=up_mid6}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l162 lab=up_drain6}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l163 lab=VP}
C {devices/lab_pin.sym} 260 2100 0 0 {name=l164 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2100 0 0 {name=M39 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 2070 0 0 {name=l165 lab=PAD}
C {devices/lab_pin.sym} 380 2130 0 0 {name=l166 lab=down_mid6}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l167 lab=VN}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l168 lab=down_mid6}
C {sky130_fd_pr/nfet_01v8.sym} 480 2100 0 0 {name=M40 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l169 lab=down_mid6}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l171 lab=NG2}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M41 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l173 lab=VDDIO}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l174 lab=up_mid6}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l175 lab=VN}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l176 lab=up_mid6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2100 0 0 {name=M42 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l177 lab=down_mid6}
C {devices/lab_pin.sym} 740 2130 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l179 lab=VP}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l180 lab=down_mid6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2100 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2070 0 0 {name=l181 lab=down_mid6}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 300 0 0 {name=R1 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 270 0 0 {name=l191 lab=PAD}
C {devices/lab_pin.sym} 960 330 0 0 {name=l192 lab=up_drain0}
C {devices/lab_pin.sym} 940 300 0 0 {name=l193 lab=VSS}
T {about 210 Ohm, so the cascode drain sits I R above the pad while the pad is still low at the start of a rise; 5.73 um wide for the unit current, 1.2 um long} 940 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 600 0 0 {name=R2 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l194 lab=PAD}
C {devices/lab_pin.sym} 960 630 0 0 {name=l195 lab=up_drain1}
C {devices/lab_pin.sym} 940 600 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 900 0 0 {name=R3 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 870 0 0 {name=l197 lab=PAD}
C {devices/lab_pin.sym} 960 930 0 0 {name=l198 lab=up_drain2}
C {devices/lab_pin.sym} 940 900 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 1200 0 0 {name=R4 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l200 lab=PAD}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l201 lab=up_drain3}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 1500 0 0 {name=R5 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l203 lab=PAD}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l204 lab=up_drain4}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 1800 0 0 {name=R6 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l206 lab=PAD}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l207 lab=up_drain5}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 2100 0 0 {name=R7 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l209 lab=PAD}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l210 lab=up_drain6}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l211 lab=VSS}
T {part of the tap decoupling next to the cascode gates, split to VDDIO and VSS in the tap ratio so the taps still follow VDDIO} 0 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2400 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 0 {name=l183 lab=VDDIO}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l184 lab=VN}
T {VN} 100 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2400 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l185 lab=VN}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2400 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l187 lab=VDDIO}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l188 lab=VP}
T {VP} 340 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2400 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l189 lab=VP}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l190 lab=VSS}
