# top switch cascode overstressed while the string charged

In det_stress at sf with VDD 1.98 V, VDDIO 3.6 V and 0 C (schematic), the lower top-switch device XMTOPC of vddio_detector saw 2.272 V from drain to source 17 ns after EN rose. det_stress at sf with VDD 1.62 V gave 2.268 V, and at ss with VDD 1.98 V, 3.6 V and 0 C it gave 2.210 V. With EN low the pull-down holds string_top at 0 V. When XMTOP turns on, switch_mid rises until XMTOPC conducts, which is VP plus the source-gate voltage of the lvt cascode at the charging current. At slow PMOS and 0 C that is 0.78 V over VP (1.548 V at VDDIO 3.6 V), while string_top is still near 0 V.

The bottom plate of CTOP (6 x 6 um cap_mim_m3_1 on string_top) now goes to EN instead of VSS. The rising EN lifts string_top by about a third of the EN step (0.72 V at VDD 1.98 V) before switch_mid reaches the cascode's threshold, and the string itself draws no current at that level. No device is added. EN still holds CTOP as firmly as VSS did against the gate kick of the pull-down, because the enable buffer drives it. In det_stress at sf with VDD 1.98 V, 3.6 V and 0 C XMTOPC now peaks at 2.058 V, gate to drain, which is VDDIO less VP with the switch on, and its drain-source voltage stays under 1.95 V. The largest voltage on any device of the bench over the 20 crossings at VDDIO 3.6 V is 2.113 V (schematic).

The precharge also lifts down_foot through the pull-down cascode, which couples the gate of XMDOWN up by about 25 mV as EN rises. That is covered by the foot leakers of the note on the enable shifter foot above VN at 70 C.

The precharge is only as large as the EN step. When EN follows VDD up at power-up with VDDIO already present, the enable buffer switches at VDD 0.9 V, so string_top is lifted by less than 0.2 V, and XMTOPC still sees 2.163 V at sf with VDD 1.98 V, 3.6 V and 0 C (det_powerup, VDDIO first, EN high, schematic), against 2.198 V before. That is under the limit and above the aim. A larger coupling capacitor, or a switch that turns on only once VDD is up, would close it.
