.subckt driver_core DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 VN VP VPS PAD VDD VDDIO VSS

xpredriver DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 NG0 NG1 NG2 PI0 PI1 PI2 PIB0 PIB1 PIB2 OFF0 OFF1 OFF2
+ VDD VSS predriver

xshifter0 PI0 PIB0 PG0 OFF0 VN VP VPS VDD VDDIO VSS level_shifter
xshifter1 PI1 PIB1 PG1 OFF1 VN VP VPS VDD VDDIO VSS level_shifter
xshifter2 PI2 PIB2 PG2 OFF2 VN VP VPS VDD VDDIO VSS level_shifter

xoutput PG0 PG1 PG2 NG0 NG1 NG2 VN VP PAD VDDIO VSS output_stage

* routing estimates, replaced by extraction once the core is drawn
cng0 NG0 VSS 10f
cng1 NG1 VSS 15f
cng2 NG2 VSS 25f
cpi0 PI0 VSS 8f
cpi1 PI1 VSS 8f
cpi2 PI2 VSS 8f
cpib0 PIB0 VSS 8f
cpib1 PIB1 VSS 8f
cpib2 PIB2 VSS 8f
coff0 OFF0 VSS 8f
coff1 OFF1 VSS 8f
coff2 OFF2 VSS 8f
cpg0 PG0 VSS 15f
cpg1 PG1 VSS 25f
cpg2 PG2 VSS 40f
cvps VPS VSS 20f

.ends driver_core
