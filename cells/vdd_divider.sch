v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 160 -200 0 0 {name=p7 lab=VDD_TAP_LOW}
C {devices/opin.sym} 320 -200 0 0 {name=p8 lab=VDD_TAP_HIGH}
C {devices/iopin.sym} 480 -200 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 640 -200 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=R1 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=divider1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=divider_foot}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {36 equal segments of about 2.2 kOhm; taps at 31 and 29 cross 1.50 V at VDD 1.742 and 1.862 V, and the 10 kOhm source settles the 2 pF comparator input in the 200 ns that the controller gives} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=R2 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l4 sig_type=std_logic lab=divider2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l5 sig_type=std_logic lab=divider1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=R3 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l7 sig_type=std_logic lab=divider3}
C {devices/lab_pin.sym} 100 530 0 0 {name=l8 sig_type=std_logic lab=divider2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=R4 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l10 sig_type=std_logic lab=divider4}
C {devices/lab_pin.sym} 100 730 0 0 {name=l11 sig_type=std_logic lab=divider3}
C {devices/lab_pin.sym} 80 700 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=R5 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=l13 sig_type=std_logic lab=divider5}
C {devices/lab_pin.sym} 100 930 0 0 {name=l14 sig_type=std_logic lab=divider4}
C {devices/lab_pin.sym} 80 900 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1100 0 0 {name=R6 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l16 sig_type=std_logic lab=divider6}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l17 sig_type=std_logic lab=divider5}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1300 0 0 {name=R7 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l19 sig_type=std_logic lab=divider7}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l20 sig_type=std_logic lab=divider6}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1500 0 0 {name=R8 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l22 sig_type=std_logic lab=divider8}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l23 sig_type=std_logic lab=divider7}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1700 0 0 {name=R9 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l25 sig_type=std_logic lab=divider9}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l26 sig_type=std_logic lab=divider8}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1900 0 0 {name=R10 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1870 0 0 {name=l28 sig_type=std_logic lab=divider10}
C {devices/lab_pin.sym} 100 1930 0 0 {name=l29 sig_type=std_logic lab=divider9}
C {devices/lab_pin.sym} 80 1900 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2100 0 0 {name=R11 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2070 0 0 {name=l31 sig_type=std_logic lab=divider11}
C {devices/lab_pin.sym} 100 2130 0 0 {name=l32 sig_type=std_logic lab=divider10}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2300 0 0 {name=R12 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l34 sig_type=std_logic lab=divider12}
C {devices/lab_pin.sym} 100 2330 0 0 {name=l35 sig_type=std_logic lab=divider11}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2500 0 0 {name=R13 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l37 sig_type=std_logic lab=divider13}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l38 sig_type=std_logic lab=divider12}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2700 0 0 {name=R14 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2670 0 0 {name=l40 sig_type=std_logic lab=divider14}
C {devices/lab_pin.sym} 100 2730 0 0 {name=l41 sig_type=std_logic lab=divider13}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2900 0 0 {name=R15 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2870 0 0 {name=l43 sig_type=std_logic lab=divider15}
C {devices/lab_pin.sym} 100 2930 0 0 {name=l44 sig_type=std_logic lab=divider14}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 3100 0 0 {name=R16 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3070 0 0 {name=l46 sig_type=std_logic lab=divider16}
C {devices/lab_pin.sym} 100 3130 0 0 {name=l47 sig_type=std_logic lab=divider15}
C {devices/lab_pin.sym} 80 3100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 100 0 0 {name=R17 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 70 0 0 {name=l49 sig_type=std_logic lab=divider17}
C {devices/lab_pin.sym} 520 130 0 0 {name=l50 sig_type=std_logic lab=divider16}
C {devices/lab_pin.sym} 500 100 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R18 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 0 {name=l52 sig_type=std_logic lab=divider18}
C {devices/lab_pin.sym} 520 330 0 0 {name=l53 sig_type=std_logic lab=divider17}
C {devices/lab_pin.sym} 500 300 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 500 0 0 {name=R19 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 470 0 0 {name=l55 sig_type=std_logic lab=divider19}
C {devices/lab_pin.sym} 520 530 0 0 {name=l56 sig_type=std_logic lab=divider18}
C {devices/lab_pin.sym} 500 500 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 700 0 0 {name=R20 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 670 0 0 {name=l58 sig_type=std_logic lab=divider20}
C {devices/lab_pin.sym} 520 730 0 0 {name=l59 sig_type=std_logic lab=divider19}
C {devices/lab_pin.sym} 500 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 900 0 0 {name=R21 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 870 0 0 {name=l61 sig_type=std_logic lab=divider21}
C {devices/lab_pin.sym} 520 930 0 0 {name=l62 sig_type=std_logic lab=divider20}
C {devices/lab_pin.sym} 500 900 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1100 0 0 {name=R22 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l64 sig_type=std_logic lab=divider22}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l65 sig_type=std_logic lab=divider21}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=R23 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l67 sig_type=std_logic lab=divider23}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l68 sig_type=std_logic lab=divider22}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1500 0 0 {name=R24 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l70 sig_type=std_logic lab=divider24}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l71 sig_type=std_logic lab=divider23}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1700 0 0 {name=R25 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l73 sig_type=std_logic lab=divider25}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l74 sig_type=std_logic lab=divider24}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1900 0 0 {name=R26 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1870 0 0 {name=l76 sig_type=std_logic lab=divider26}
C {devices/lab_pin.sym} 520 1930 0 0 {name=l77 sig_type=std_logic lab=divider25}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2100 0 0 {name=R27 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l79 sig_type=std_logic lab=divider27}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l80 sig_type=std_logic lab=divider26}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2300 0 0 {name=R28 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l82 sig_type=std_logic lab=divider28}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l83 sig_type=std_logic lab=divider27}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2500 0 0 {name=R29 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2470 0 0 {name=l85 sig_type=std_logic lab=VDD_TAP_HIGH}
C {devices/lab_pin.sym} 520 2530 0 0 {name=l86 sig_type=std_logic lab=divider28}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2700 0 0 {name=R30 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l88 sig_type=std_logic lab=divider30}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l89 sig_type=std_logic lab=VDD_TAP_HIGH}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2900 0 0 {name=R31 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2870 0 0 {name=l91 sig_type=std_logic lab=VDD_TAP_LOW}
C {devices/lab_pin.sym} 520 2930 0 0 {name=l92 sig_type=std_logic lab=divider30}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3100 0 0 {name=R32 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 3070 0 0 {name=l94 sig_type=std_logic lab=divider32}
C {devices/lab_pin.sym} 520 3130 0 0 {name=l95 sig_type=std_logic lab=VDD_TAP_LOW}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 100 0 0 {name=R33 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 70 0 0 {name=l97 sig_type=std_logic lab=divider33}
C {devices/lab_pin.sym} 940 130 0 0 {name=l98 sig_type=std_logic lab=divider32}
C {devices/lab_pin.sym} 920 100 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 300 0 0 {name=R34 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 270 0 0 {name=l100 sig_type=std_logic lab=divider34}
C {devices/lab_pin.sym} 940 330 0 0 {name=l101 sig_type=std_logic lab=divider33}
C {devices/lab_pin.sym} 920 300 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 500 0 0 {name=R35 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 470 0 0 {name=l103 sig_type=std_logic lab=divider35}
C {devices/lab_pin.sym} 940 530 0 0 {name=l104 sig_type=std_logic lab=divider34}
C {devices/lab_pin.sym} 920 500 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 700 0 0 {name=R36 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 670 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 730 0 0 {name=l107 sig_type=std_logic lab=divider35}
C {devices/lab_pin.sym} 920 700 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 900 0 0 {name=MEN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 870 0 0 {name=l109 sig_type=std_logic lab=divider_foot}
C {devices/lab_pin.sym} 920 900 2 0 {name=l110 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 930 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {foot switch, about 1 kOhm on, long against leakage while off; taps rest at VDD when off} 1030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1100 0 0 {name=CFOOT model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l113 sig_type=std_logic lab=divider_foot}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {holds divider_foot, which rests at VDD through 78 kOhm, against the switch's channel charge as EN rises} 1030 1090 0 0 0.2 0.2 {}
