v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=VREF}
C {devices/iopin.sym} -300 -370 0 0 {name=p1 lab=VPS}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=VN}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VDDIO}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=VSS}
T {VDDIO less VPS is 31/36 of VREF plus one lvt source-gate voltage, and every resistor is the same 400 um res_high_po unit, so only ratios set it} 0 210 0 0 0.2 0.2 {}
T {output branch} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 600 0 0 {name=M1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 0 {name=l1 lab=drop}
C {devices/lab_pin.sym} 140 630 0 0 {name=l2 lab=VPS}
C {devices/lab_pin.sym} 100 600 0 0 {name=l3 lab=VPS}
C {devices/lab_pin.sym} 140 600 0 0 {name=l4 lab=drop}
T {8 um long, so its source-gate voltage spans 0.75 V (sf, 0 C) to 0.36 V (fs, 70 C) at 0.1 uA} 100 660 0 0 0.15 0.15 {}
T {16 um2 of gate for matching, well on its source} 100 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l5 lab=VPS}
C {devices/lab_pin.sym} 380 630 0 0 {name=l6 lab=cascode}
C {devices/lab_pin.sym} 340 600 0 0 {name=l7 lab=VN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l8 lab=VSS}
T {cascode at VN keeps the sink under VN less a threshold} 340 660 0 0 0.15 0.15 {}
T {1 by 1 um is ample for 0.1 uA} 340 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l9 lab=cascode}
C {devices/lab_pin.sym} 620 630 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} 620 600 0 0 {name=l12 lab=VSS}
T {lvt, so its gate stays under 1.3 V with its source at VREF/2} 580 660 0 0 0.15 0.15 {}
T {amplifier} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 900 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 140 930 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 100 900 0 0 {name=l15 lab=vset}
C {devices/lab_pin.sym} 140 900 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 380 930 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 340 900 0 0 {name=l19 lab=fb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l20 lab=VSS}
T {8 um2 each for a low offset} 100 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 930 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 580 900 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 620 900 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 860 930 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 820 900 0 0 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 860 900 0 0 {name=l28 lab=VDD}
T {4 um long, so the amplifier gain nears 40 dB} 580 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 900 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l30 lab=VSS}
T {dominant pole, 80 to 180 kHz of loop bandwidth} 1060 960 0 0 0.15 0.15 {}
T {VREF divider, 12 and 12 units} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1200 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l31 lab=VREF}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l32 lab=ref_top1}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1200 0 0 {name=R2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l34 lab=ref_top1}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l35 lab=ref_top2}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1200 0 0 {name=R3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l37 lab=ref_top2}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l38 lab=ref_top3}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1200 0 0 {name=R4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l40 lab=ref_top3}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l41 lab=ref_top4}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=R5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l43 lab=ref_top4}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l44 lab=ref_top5}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=R6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l46 lab=ref_top5}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l47 lab=ref_top6}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1200 0 0 {name=R7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l49 lab=ref_top6}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l50 lab=ref_top7}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1200 0 0 {name=R8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l52 lab=ref_top7}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l53 lab=ref_top8}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1200 0 0 {name=R9 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l55 lab=ref_top8}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l56 lab=ref_top9}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=R10 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l58 lab=ref_top9}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l59 lab=ref_top10}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1200 0 0 {name=R11 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l61 lab=ref_top10}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l62 lab=ref_top11}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1200 0 0 {name=R12 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l64 lab=ref_top11}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l65 lab=vset}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1400 0 0 {name=R13 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l67 lab=vset}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l68 lab=ref_bottom1}
C {devices/lab_pin.sym} 100 1400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1400 0 0 {name=R14 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1370 0 0 {name=l70 lab=ref_bottom1}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l71 lab=ref_bottom2}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1400 0 0 {name=R15 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l73 lab=ref_bottom2}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l74 lab=ref_bottom3}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1400 0 0 {name=R16 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l76 lab=ref_bottom3}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l77 lab=ref_bottom4}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1400 0 0 {name=R17 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l79 lab=ref_bottom4}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l80 lab=ref_bottom5}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1400 0 0 {name=R18 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l82 lab=ref_bottom5}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l83 lab=ref_bottom6}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1400 0 0 {name=R19 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l85 lab=ref_bottom6}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l86 lab=ref_bottom7}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1400 0 0 {name=R20 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l88 lab=ref_bottom7}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l89 lab=ref_bottom8}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1400 0 0 {name=R21 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l91 lab=ref_bottom8}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l92 lab=ref_bottom9}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1400 0 0 {name=R22 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l94 lab=ref_bottom9}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l95 lab=ref_bottom10}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1400 0 0 {name=R23 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l97 lab=ref_bottom10}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l98 lab=ref_bottom11}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1400 0 0 {name=R24 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l100 lab=ref_bottom11}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l102 lab=VSS}
T {about 0.16 uA from VREF, 1.6 mV on its 10 kOhm source} 100 1445 0 0 0.15 0.15 {}
T {sense resistor, 18 units} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1800 0 0 {name=R25 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l103 lab=fb}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l104 lab=sense1}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1800 0 0 {name=R26 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l106 lab=sense1}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l107 lab=sense2}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1800 0 0 {name=R27 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l109 lab=sense2}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l110 lab=sense3}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1800 0 0 {name=R28 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l112 lab=sense3}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l113 lab=sense4}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1800 0 0 {name=R29 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l115 lab=sense4}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l116 lab=sense5}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1800 0 0 {name=R30 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l118 lab=sense5}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l119 lab=sense6}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1800 0 0 {name=R31 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l121 lab=sense6}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l122 lab=sense7}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1800 0 0 {name=R32 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l124 lab=sense7}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l125 lab=sense8}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1800 0 0 {name=R33 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l127 lab=sense8}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l128 lab=sense9}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1800 0 0 {name=R34 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l130 lab=sense9}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l131 lab=sense10}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1800 0 0 {name=R35 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l133 lab=sense10}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l134 lab=sense11}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1800 0 0 {name=R36 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l136 lab=sense11}
C {devices/lab_pin.sym} 1440 1830 0 0 {name=l137 lab=sense12}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1800 0 0 {name=R37 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1770 0 0 {name=l139 lab=sense12}
C {devices/lab_pin.sym} 1560 1830 0 0 {name=l140 lab=sense13}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1800 0 0 {name=R38 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1770 0 0 {name=l142 lab=sense13}
C {devices/lab_pin.sym} 1680 1830 0 0 {name=l143 lab=sense14}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 2000 0 0 {name=R39 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l145 lab=sense14}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l146 lab=sense15}
C {devices/lab_pin.sym} 100 2000 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 2000 0 0 {name=R40 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1970 0 0 {name=l148 lab=sense15}
C {devices/lab_pin.sym} 240 2030 0 0 {name=l149 lab=sense16}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2000 0 0 {name=R41 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1970 0 0 {name=l151 lab=sense16}
C {devices/lab_pin.sym} 360 2030 0 0 {name=l152 lab=sense17}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 2000 0 0 {name=R42 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1970 0 0 {name=l154 lab=sense17}
C {devices/lab_pin.sym} 480 2030 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l156 lab=VSS}
T {drop resistor, 31 units} 0 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 2400 0 0 {name=R43 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 2370 0 0 {name=l157 lab=VDDIO}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l158 lab=drop1}
C {devices/lab_pin.sym} 100 2400 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 2400 0 0 {name=R44 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l160 lab=drop1}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l161 lab=drop2}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2400 0 0 {name=R45 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l163 lab=drop2}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l164 lab=drop3}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 2400 0 0 {name=R46 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l166 lab=drop3}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l167 lab=drop4}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2400 0 0 {name=R47 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l169 lab=drop4}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l170 lab=drop5}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2400 0 0 {name=R48 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l172 lab=drop5}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l173 lab=drop6}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2400 0 0 {name=R49 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l175 lab=drop6}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l176 lab=drop7}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2400 0 0 {name=R50 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l178 lab=drop7}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l179 lab=drop8}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 2400 0 0 {name=R51 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l181 lab=drop8}
C {devices/lab_pin.sym} 1080 2430 0 0 {name=l182 lab=drop9}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2400 0 0 {name=R52 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l184 lab=drop9}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l185 lab=drop10}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 2400 0 0 {name=R53 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l187 lab=drop10}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l188 lab=drop11}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 2400 0 0 {name=R54 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l190 lab=drop11}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l191 lab=drop12}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2400 0 0 {name=R55 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2370 0 0 {name=l193 lab=drop12}
C {devices/lab_pin.sym} 1560 2430 0 0 {name=l194 lab=drop13}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2400 0 0 {name=R56 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l196 lab=drop13}
C {devices/lab_pin.sym} 1680 2430 0 0 {name=l197 lab=drop14}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 2600 0 0 {name=R57 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 2570 0 0 {name=l199 lab=drop14}
C {devices/lab_pin.sym} 120 2630 0 0 {name=l200 lab=drop15}
C {devices/lab_pin.sym} 100 2600 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 2600 0 0 {name=R58 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 2570 0 0 {name=l202 lab=drop15}
C {devices/lab_pin.sym} 240 2630 0 0 {name=l203 lab=drop16}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2600 0 0 {name=R59 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 2570 0 0 {name=l205 lab=drop16}
C {devices/lab_pin.sym} 360 2630 0 0 {name=l206 lab=drop17}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 2600 0 0 {name=R60 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2570 0 0 {name=l208 lab=drop17}
C {devices/lab_pin.sym} 480 2630 0 0 {name=l209 lab=drop18}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2600 0 0 {name=R61 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l211 lab=drop18}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l212 lab=drop19}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2600 0 0 {name=R62 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l214 lab=drop19}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l215 lab=drop20}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2600 0 0 {name=R63 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2570 0 0 {name=l217 lab=drop20}
C {devices/lab_pin.sym} 840 2630 0 0 {name=l218 lab=drop21}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2600 0 0 {name=R64 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2570 0 0 {name=l220 lab=drop21}
C {devices/lab_pin.sym} 960 2630 0 0 {name=l221 lab=drop22}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 2600 0 0 {name=R65 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2570 0 0 {name=l223 lab=drop22}
C {devices/lab_pin.sym} 1080 2630 0 0 {name=l224 lab=drop23}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2600 0 0 {name=R66 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l226 lab=drop23}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l227 lab=drop24}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 2600 0 0 {name=R67 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 2570 0 0 {name=l229 lab=drop24}
C {devices/lab_pin.sym} 1320 2630 0 0 {name=l230 lab=drop25}
C {devices/lab_pin.sym} 1300 2600 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 2600 0 0 {name=R68 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2570 0 0 {name=l232 lab=drop25}
C {devices/lab_pin.sym} 1440 2630 0 0 {name=l233 lab=drop26}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2600 0 0 {name=R69 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2570 0 0 {name=l235 lab=drop26}
C {devices/lab_pin.sym} 1560 2630 0 0 {name=l236 lab=drop27}
C {devices/lab_pin.sym} 1540 2600 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2600 0 0 {name=R70 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2570 0 0 {name=l238 lab=drop27}
C {devices/lab_pin.sym} 1680 2630 0 0 {name=l239 lab=drop28}
C {devices/lab_pin.sym} 1660 2600 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 2800 0 0 {name=R71 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 2770 0 0 {name=l241 lab=drop28}
C {devices/lab_pin.sym} 120 2830 0 0 {name=l242 lab=drop29}
C {devices/lab_pin.sym} 100 2800 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 2800 0 0 {name=R72 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 2770 0 0 {name=l244 lab=drop29}
C {devices/lab_pin.sym} 240 2830 0 0 {name=l245 lab=drop30}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2800 0 0 {name=R73 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 2770 0 0 {name=l247 lab=drop30}
C {devices/lab_pin.sym} 360 2830 0 0 {name=l248 lab=drop}
C {devices/lab_pin.sym} 340 2800 0 0 {name=l249 lab=VSS}
T {carries the sense current, so the drop is 31/18 of VREF/2} 100 2845 0 0 0.15 0.15 {}
T {bleed, 29 units} 0 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 3200 0 0 {name=R74 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 3170 0 0 {name=l250 lab=VPS}
C {devices/lab_pin.sym} 120 3230 0 0 {name=l251 lab=bleed1}
C {devices/lab_pin.sym} 100 3200 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 3200 0 0 {name=R75 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 3170 0 0 {name=l253 lab=bleed1}
C {devices/lab_pin.sym} 240 3230 0 0 {name=l254 lab=bleed2}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 3200 0 0 {name=R76 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3170 0 0 {name=l256 lab=bleed2}
C {devices/lab_pin.sym} 360 3230 0 0 {name=l257 lab=bleed3}
C {devices/lab_pin.sym} 340 3200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 3200 0 0 {name=R77 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 3170 0 0 {name=l259 lab=bleed3}
C {devices/lab_pin.sym} 480 3230 0 0 {name=l260 lab=bleed4}
C {devices/lab_pin.sym} 460 3200 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3200 0 0 {name=R78 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3170 0 0 {name=l262 lab=bleed4}
C {devices/lab_pin.sym} 600 3230 0 0 {name=l263 lab=bleed5}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 3200 0 0 {name=R79 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3170 0 0 {name=l265 lab=bleed5}
C {devices/lab_pin.sym} 720 3230 0 0 {name=l266 lab=bleed6}
C {devices/lab_pin.sym} 700 3200 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 3200 0 0 {name=R80 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3170 0 0 {name=l268 lab=bleed6}
C {devices/lab_pin.sym} 840 3230 0 0 {name=l269 lab=bleed7}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 3200 0 0 {name=R81 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 3170 0 0 {name=l271 lab=bleed7}
C {devices/lab_pin.sym} 960 3230 0 0 {name=l272 lab=bleed8}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 3200 0 0 {name=R82 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3170 0 0 {name=l274 lab=bleed8}
C {devices/lab_pin.sym} 1080 3230 0 0 {name=l275 lab=bleed9}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3200 0 0 {name=R83 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l277 lab=bleed9}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l278 lab=bleed10}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 3200 0 0 {name=R84 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 3170 0 0 {name=l280 lab=bleed10}
C {devices/lab_pin.sym} 1320 3230 0 0 {name=l281 lab=bleed11}
C {devices/lab_pin.sym} 1300 3200 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 3200 0 0 {name=R85 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3170 0 0 {name=l283 lab=bleed11}
C {devices/lab_pin.sym} 1440 3230 0 0 {name=l284 lab=bleed12}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 3200 0 0 {name=R86 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 3170 0 0 {name=l286 lab=bleed12}
C {devices/lab_pin.sym} 1560 3230 0 0 {name=l287 lab=bleed13}
C {devices/lab_pin.sym} 1540 3200 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 3200 0 0 {name=R87 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3170 0 0 {name=l289 lab=bleed13}
C {devices/lab_pin.sym} 1680 3230 0 0 {name=l290 lab=bleed14}
C {devices/lab_pin.sym} 1660 3200 0 0 {name=l291 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 3400 0 0 {name=R88 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 3370 0 0 {name=l292 lab=bleed14}
C {devices/lab_pin.sym} 120 3430 0 0 {name=l293 lab=bleed15}
C {devices/lab_pin.sym} 100 3400 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 3400 0 0 {name=R89 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 3370 0 0 {name=l295 lab=bleed15}
C {devices/lab_pin.sym} 240 3430 0 0 {name=l296 lab=bleed16}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 3400 0 0 {name=R90 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3370 0 0 {name=l298 lab=bleed16}
C {devices/lab_pin.sym} 360 3430 0 0 {name=l299 lab=bleed17}
C {devices/lab_pin.sym} 340 3400 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 3400 0 0 {name=R91 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 3370 0 0 {name=l301 lab=bleed17}
C {devices/lab_pin.sym} 480 3430 0 0 {name=l302 lab=bleed18}
C {devices/lab_pin.sym} 460 3400 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3400 0 0 {name=R92 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3370 0 0 {name=l304 lab=bleed18}
C {devices/lab_pin.sym} 600 3430 0 0 {name=l305 lab=bleed19}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 3400 0 0 {name=R93 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3370 0 0 {name=l307 lab=bleed19}
C {devices/lab_pin.sym} 720 3430 0 0 {name=l308 lab=bleed20}
C {devices/lab_pin.sym} 700 3400 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 3400 0 0 {name=R94 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3370 0 0 {name=l310 lab=bleed20}
C {devices/lab_pin.sym} 840 3430 0 0 {name=l311 lab=bleed21}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 3400 0 0 {name=R95 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 3370 0 0 {name=l313 lab=bleed21}
C {devices/lab_pin.sym} 960 3430 0 0 {name=l314 lab=bleed22}
C {devices/lab_pin.sym} 940 3400 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 3400 0 0 {name=R96 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3370 0 0 {name=l316 lab=bleed22}
C {devices/lab_pin.sym} 1080 3430 0 0 {name=l317 lab=bleed23}
C {devices/lab_pin.sym} 1060 3400 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3400 0 0 {name=R97 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l319 lab=bleed23}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l320 lab=bleed24}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 3400 0 0 {name=R98 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 3370 0 0 {name=l322 lab=bleed24}
C {devices/lab_pin.sym} 1320 3430 0 0 {name=l323 lab=bleed25}
C {devices/lab_pin.sym} 1300 3400 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 3400 0 0 {name=R99 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3370 0 0 {name=l325 lab=bleed25}
C {devices/lab_pin.sym} 1440 3430 0 0 {name=l326 lab=bleed26}
C {devices/lab_pin.sym} 1420 3400 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 3400 0 0 {name=R100 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 3370 0 0 {name=l328 lab=bleed26}
C {devices/lab_pin.sym} 1560 3430 0 0 {name=l329 lab=bleed27}
C {devices/lab_pin.sym} 1540 3400 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 3400 0 0 {name=R101 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3370 0 0 {name=l331 lab=bleed27}
C {devices/lab_pin.sym} 1680 3430 0 0 {name=l332 lab=bleed28}
C {devices/lab_pin.sym} 1660 3400 0 0 {name=l333 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 3600 0 0 {name=R102 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 3570 0 0 {name=l334 lab=bleed28}
C {devices/lab_pin.sym} 120 3630 0 0 {name=l335 lab=fb}
C {devices/lab_pin.sym} 100 3600 0 0 {name=l336 lab=VSS}
T {passive clamp. With the amplifier off, the drop resistor, the diode, the bleed and the sense resistor divide VDDIO and hold VDDIO less VPS at 1.4 to 1.9 V.} 100 3645 0 0 0.15 0.15 {}
T {In operation the bleed current returns through the sense resistor, whose current the loop sets, so it does not change the drop.} 100 3665 0 0 0.15 0.15 {}
T {tail, 14 units} 0 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 4000 0 0 {name=R103 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 3970 0 0 {name=l337 lab=tail}
C {devices/lab_pin.sym} 120 4030 0 0 {name=l338 lab=tail1}
C {devices/lab_pin.sym} 100 4000 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 4000 0 0 {name=R104 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 3970 0 0 {name=l340 lab=tail1}
C {devices/lab_pin.sym} 240 4030 0 0 {name=l341 lab=tail2}
C {devices/lab_pin.sym} 220 4000 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 4000 0 0 {name=R105 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3970 0 0 {name=l343 lab=tail2}
C {devices/lab_pin.sym} 360 4030 0 0 {name=l344 lab=tail3}
C {devices/lab_pin.sym} 340 4000 0 0 {name=l345 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 4000 0 0 {name=R106 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 3970 0 0 {name=l346 lab=tail3}
C {devices/lab_pin.sym} 480 4030 0 0 {name=l347 lab=tail4}
C {devices/lab_pin.sym} 460 4000 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 4000 0 0 {name=R107 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3970 0 0 {name=l349 lab=tail4}
C {devices/lab_pin.sym} 600 4030 0 0 {name=l350 lab=tail5}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l351 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 4000 0 0 {name=R108 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3970 0 0 {name=l352 lab=tail5}
C {devices/lab_pin.sym} 720 4030 0 0 {name=l353 lab=tail6}
C {devices/lab_pin.sym} 700 4000 0 0 {name=l354 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 4000 0 0 {name=R109 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3970 0 0 {name=l355 lab=tail6}
C {devices/lab_pin.sym} 840 4030 0 0 {name=l356 lab=tail7}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l357 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 4000 0 0 {name=R110 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 3970 0 0 {name=l358 lab=tail7}
C {devices/lab_pin.sym} 960 4030 0 0 {name=l359 lab=tail8}
C {devices/lab_pin.sym} 940 4000 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 4000 0 0 {name=R111 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3970 0 0 {name=l361 lab=tail8}
C {devices/lab_pin.sym} 1080 4030 0 0 {name=l362 lab=tail9}
C {devices/lab_pin.sym} 1060 4000 0 0 {name=l363 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 4000 0 0 {name=R112 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3970 0 0 {name=l364 lab=tail9}
C {devices/lab_pin.sym} 1200 4030 0 0 {name=l365 lab=tail10}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l366 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 4000 0 0 {name=R113 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 3970 0 0 {name=l367 lab=tail10}
C {devices/lab_pin.sym} 1320 4030 0 0 {name=l368 lab=tail11}
C {devices/lab_pin.sym} 1300 4000 0 0 {name=l369 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 4000 0 0 {name=R114 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3970 0 0 {name=l370 lab=tail11}
C {devices/lab_pin.sym} 1440 4030 0 0 {name=l371 lab=tail12}
C {devices/lab_pin.sym} 1420 4000 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 4000 0 0 {name=R115 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 3970 0 0 {name=l373 lab=tail12}
C {devices/lab_pin.sym} 1560 4030 0 0 {name=l374 lab=tail13}
C {devices/lab_pin.sym} 1540 4000 0 0 {name=l375 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 4000 0 0 {name=R116 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3970 0 0 {name=l376 lab=tail13}
C {devices/lab_pin.sym} 1680 4030 0 0 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 1660 4000 0 0 {name=l378 lab=VSS}
T {about 45 nA} 100 4045 0 0 0.15 0.15 {}
