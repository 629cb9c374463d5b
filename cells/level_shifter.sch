v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=IN}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=INB}
C {devices/opin.sym} -300 -340 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -300 -325 0 0 {name=p9 lab=OFF}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=VN}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=VP}
C {devices/ipin.sym} -300 -250 0 0 {name=p5 lab=VPS}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -190 0 0 {name=p7 lab=VDDIO}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=VSS}
T {latch with lvt pmos clamps at VPS over nmos cascodes at VN} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 300 0 0 {name=M1 L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 0 {name=l1 lab=VDDIO}
C {devices/lab_pin.sym} 140 330 0 0 {name=l2 lab=top_a}
C {devices/lab_pin.sym} 100 300 0 0 {name=l3 lab=top_b}
C {devices/lab_pin.sym} 140 300 0 0 {name=l4 lab=VDDIO}
T {weak latch, the stack below must win} 100 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=M2 L=0.35 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l5 lab=top_a}
C {devices/lab_pin.sym} 260 330 0 0 {name=l6 lab=center_a}
C {devices/lab_pin.sym} 220 300 0 0 {name=l7 lab=VPS}
C {devices/lab_pin.sym} 260 300 0 0 {name=l8 lab=top_a}
T {clamp holds the top node at VPS plus a threshold} 220 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 300 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l9 lab=cascode_a}
C {devices/lab_pin.sym} 380 330 0 0 {name=l10 lab=foot_a}
C {devices/lab_pin.sym} 340 300 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l12 lab=foot_a}
T {wide, so its overdrive and its drain-source as the foot falls stay small} 340 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l13 lab=foot_a}
C {devices/lab_pin.sym} 500 330 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 500 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M5 L=0.15 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l17 lab=VDDIO}
C {devices/lab_pin.sym} 620 330 0 0 {name=l18 lab=top_b}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 lab=top_a}
C {devices/lab_pin.sym} 620 300 0 0 {name=l20 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M6 L=0.35 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l21 lab=top_b}
C {devices/lab_pin.sym} 740 330 0 0 {name=l22 lab=center_b}
C {devices/lab_pin.sym} 700 300 0 0 {name=l23 lab=VPS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l24 lab=top_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l25 lab=cascode_b}
C {devices/lab_pin.sym} 860 330 0 0 {name=l26 lab=foot_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l27 lab=VN}
C {devices/lab_pin.sym} 860 300 0 0 {name=l28 lab=foot_b}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l29 lab=foot_b}
C {devices/lab_pin.sym} 980 330 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 940 300 0 0 {name=l31 lab=INB}
C {devices/lab_pin.sym} 980 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=M44 L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l35 lab=foot_a}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l36 lab=VSS}
T {gate load on each foot, so the center's rise cannot couple a foot past VN} 1060 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M45 L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 lab=foot_b}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {keepers hold each top node above VN less a threshold and each foot below VP plus a threshold against cascode leakage} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 0 {name=l41 lab=VDDIO}
C {devices/lab_pin.sym} 140 630 0 0 {name=l42 lab=top_a}
C {devices/lab_pin.sym} 100 600 0 0 {name=l43 lab=VN}
C {devices/lab_pin.sym} 140 600 0 0 {name=l44 lab=top_a}
T {2/0.5 um, so a top node that an edge kick takes under its clamp is caught at VN less a threshold on the drawn core too; off while the side is on} 100 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l45 lab=VDDIO}
C {devices/lab_pin.sym} 260 630 0 0 {name=l46 lab=top_b}
C {devices/lab_pin.sym} 220 600 0 0 {name=l47 lab=VN}
C {devices/lab_pin.sym} 260 600 0 0 {name=l48 lab=top_b}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l49 lab=VDDIO}
C {devices/lab_pin.sym} 380 630 0 0 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 340 600 0 0 {name=l51 lab=VN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=OUT}
T {long, to keep idle current low} 340 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l53 lab=foot_a}
C {devices/lab_pin.sym} 500 630 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 460 600 0 0 {name=l55 lab=VP}
C {devices/lab_pin.sym} 500 600 0 0 {name=l56 lab=foot_a}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=foot_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=VP}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=foot_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=M14 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l61 lab=out_foot}
C {devices/lab_pin.sym} 740 630 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l63 lab=VP}
C {devices/lab_pin.sym} 740 600 0 0 {name=l64 lab=out_foot}
T {lvt, so out_foot is held below 2.2 V while the output branch charges it at power-up} 700 645 0 0 0.15 0.15 {}
T {output branch: OUT falls to VPS plus one lvt threshold, about 2 V below VDDIO at every corner} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=M15 L=0.15 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 0 {name=l65 lab=VDDIO}
C {devices/lab_pin.sym} 140 930 0 0 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 100 900 0 0 {name=l67 lab=top_b}
C {devices/lab_pin.sym} 140 900 0 0 {name=l68 lab=VDDIO}
T {regular Vt, because it holds VDDIO less VPS across it while the pad is high and an lvt device would leak microamps} 100 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 900 0 0 {name=M16 L=0.35 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 260 930 0 0 {name=l70 lab=out_center}
C {devices/lab_pin.sym} 220 900 0 0 {name=l71 lab=VPS}
C {devices/lab_pin.sym} 260 900 0 0 {name=l72 lab=OUT}
T {stops OUT at VPS plus a threshold; wide, so it carries the switch current while OUT is still high} 220 975 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 900 0 0 {name=M17 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l73 lab=out_cascode}
C {devices/lab_pin.sym} 380 930 0 0 {name=l74 lab=out_foot}
C {devices/lab_pin.sym} 340 900 0 0 {name=l75 lab=VN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l76 lab=out_foot}
T {lvt in deep n-well, bulk on source, so its drain-source stays under 2.15 V as out_foot falls} 340 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=M18 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l77 lab=out_foot}
C {devices/lab_pin.sym} 500 930 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 460 900 0 0 {name=l79 lab=IN}
C {devices/lab_pin.sym} 500 900 0 0 {name=l80 lab=VSS}
T {with VDD absent M21 pulls the b foot low against the latch: OUT reaches VDDIO within about 50 us at ff, but at ss it stays near VN less a threshold, with the pull-up on, until VDD is up} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 1200 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l81 lab=VN}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l82 lab=vdd_missing}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l84 lab=VN}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l85 lab=vdd_missing}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l89 lab=foot_b}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l91 lab=vdd_missing}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l181 lab=VDDIO}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l182 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 2070 0 0 {name=l183 lab=VDDIO}
C {devices/lab_pin.sym} 240 2130 0 0 {name=l184 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2070 0 0 {name=l185 lab=VDDIO}
C {devices/lab_pin.sym} 360 2130 0 0 {name=l186 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 2070 0 0 {name=l187 lab=VPS}
C {devices/lab_pin.sym} 480 2130 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2100 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l189 lab=VPS}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2100 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l191 lab=VPS}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2100 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2070 0 0 {name=l193 lab=VPS}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l194 lab=VSS}
T {release sense: OFF rises once PG is within about a threshold of VDDIO, so the pull-down waits for the pull-up itself} 0 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2400 0 0 {name=M46 L=0.6 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 2370 0 0 {name=l195 lab=VDDIO}
C {devices/lab_pin.sym} 140 2430 0 0 {name=l196 lab=sense_top}
C {devices/lab_pin.sym} 100 2400 0 0 {name=l197 lab=OUT}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l198 lab=VDDIO}
T {replica of a pull-up switch, so the sense follows the switches across process and supplies; 10 um against the 6 um sink} 100 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2400 0 0 {name=M47 L=0.6 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l199 lab=sense_top}
C {devices/lab_pin.sym} 260 2430 0 0 {name=l200 lab=sense_mid}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l201 lab=VP}
C {devices/lab_pin.sym} 260 2400 0 0 {name=l202 lab=sense_top}
T {cascode at VP in its own well; 30/0.6 um in six fingers, so sense_mid follows the replica's turn-on at sf, 0 C while its leakage at ff, 70 C stays small} 220 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2400 0 0 {name=M48 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 2370 0 0 {name=l203 lab=sense_low}
C {devices/lab_pin.sym} 380 2430 0 0 {name=l204 lab=sense}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l206 lab=VSS}
T {keeps sense below VDD} 340 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2400 0 0 {name=M49 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l207 lab=sense}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l208 lab=sense_foot}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l209 lab=VP}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l210 lab=VSS}
T {biased from VP, not switched from VDD, so the release threshold holds at high VDD; 2 um, so it never pulls sense under the VDD follower's level while the replica conducts} 460 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M50 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l212 lab=sense}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l213 lab=OFF}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l214 lab=VDD}
T {weak keeper, restores sense to VDD so the inverter draws no current} 580 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2400 0 0 {name=M51 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l215 lab=OFF}
C {devices/lab_pin.sym} 740 2430 0 0 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l217 lab=sense}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 860 2430 0 0 {name=l220 lab=OFF}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l221 lab=sense}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 2400 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 0 {name=l223 lab=sense_foot}
C {devices/lab_pin.sym} 980 2430 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l225 lab=INB}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2400 0 0 {name=M54 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l227 lab=sense_cascode}
C {devices/lab_pin.sym} 1100 2430 0 0 {name=l228 lab=sense_low}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l229 lab=VN}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l230 lab=VSS}
T {cascode at VN, so the VDD clamp below never holds more than VN from its drain} 1060 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=M55 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l231 lab=VDDIO}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l232 lab=sense_top}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l233 lab=VN}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l234 lab=sense_top}
T {keeper in deep n-well, bulk on sense_top, holds sense_top near VN less a threshold while the replica is off; 8 um long, because sense_top set higher makes M47 leak into the sink} 1180 2445 0 0 0.15 0.15 {}
T {4.8 um: with the kick the latch no longer fights its input, so the b side can charge M15's gate fast} 580 345 0 0 0.15 0.15 {}
T {6 um b foot, so top_b falls and M15 lets PG go early on a falling edge; the a foot is 2 um, so the pull-up turns on no sooner} 460 375 0 0 0.15 0.15 {}
T {48 um, so PG is released within the sense wait without loading top_b past the rise delay} 100 985 0 0 0.15 0.15 {}
T {wide, so sense sits near VDD less a threshold while the replica conducts} 340 2460 0 0 0.15 0.15 {}
T {lvt, so OFF rises only once sense falls well under that level} 700 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2100 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l235 lab=VDDIO}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l236 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2100 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2070 0 0 {name=l237 lab=VDDIO}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=l238 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l239 lab=VDDIO}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l240 lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 2100 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l241 lab=VPS}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2100 0 0 {name=C12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 2070 0 0 {name=l243 lab=VPS}
C {devices/lab_pin.sym} 1440 2130 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2100 0 0 {name=C13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2070 0 0 {name=l245 lab=VPS}
C {devices/lab_pin.sym} 1560 2130 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2100 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2070 0 0 {name=l247 lab=VPS}
C {devices/lab_pin.sym} 1680 2130 0 0 {name=l248 lab=VSS}
T {second set of VPS capacitors, so the shared gate line of the clamps and cascodes dips under 0.1 V on an edge} 960 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2400 0 0 {name=M56 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2370 0 0 {name=l249 lab=sense}
C {devices/lab_pin.sym} 1340 2430 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l251 lab=INB}
C {devices/lab_pin.sym} 1340 2400 0 0 {name=l252 lab=VSS}
T {weak pull-down, so sense rests low while VP and VN are still rising at power-up and OFF cannot snap all three flags at once; short, because its channel charge pulls the sense chain under ground when INB falls} 1300 2445 0 0 0.15 0.15 {}
T {3:4 split to VDDIO and VSS starts VPS near 0.43 VDDIO on a ramp, before pbias holds it} 100 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 300 0 0 {name=M57 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l253 lab=center_a}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l254 lab=cascode_a}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l255 lab=center_a}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l256 lab=cascode_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 300 0 0 {name=M58 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l257 lab=center_b}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l258 lab=cascode_b}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l259 lab=center_b}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l260 lab=cascode_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M59 L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l261 lab=out_center}
C {devices/lab_pin.sym} 620 930 0 0 {name=l262 lab=out_cascode}
C {devices/lab_pin.sym} 580 900 0 0 {name=l263 lab=out_center}
C {devices/lab_pin.sym} 620 900 0 0 {name=l264 lab=out_cascode}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 600 0 0 {name=C15 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l265 lab=top_b}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l266 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 600 0 0 {name=C16 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l267 lab=top_a}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l268 lab=INB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2400 0 0 {name=C18 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l269 lab=sense_mid}
C {devices/lab_pin.sym} 1680 2430 0 0 {name=l270 lab=sense_low}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2700 0 0 {name=M60 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 2670 0 0 {name=l271 lab=sense_mid}
C {devices/lab_pin.sym} 1460 2730 0 0 {name=l272 lab=sense_cascode}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l273 lab=sense_mid}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l274 lab=sense_cascode}
T {lvt diodes in deep n-well, bulk on source: each low centre rests a threshold above ground, so the on side's latch cascode holds VPS plus its leakage source-gate voltage less that threshold} 1300 345 0 0 0.15 0.15 {}
T {100 um, so OUT still slews once the pull-up is off} 580 945 0 0 0.15 0.15 {}
T {8 um, so OUT falls fast once M15 is off} 460 945 0 0 0.15 0.15 {}
T {edge kicks: IN lifts top_b and INB pulls top_a down as the a side switches, and the reverse on the other edge, so M15 and M1 are off before the stacks pull; 7 x 7 um, about 0.4 V, because the drawn latch's kick at 10 x 10 um took top_a 2.27 V under VDDIO} 1300 645 0 0 0.15 0.15 {}
T {sense_mid rests a threshold over the cascode, so M47 starts from there when the replica turns on} 1420 2745 0 0 0.15 0.15 {}
T {sense_low takes sense_mid with it when the sink turns on, so M54 stays under 2.15 V} 1660 2445 0 0 0.15 0.15 {}
