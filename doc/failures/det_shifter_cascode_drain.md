# enable shifter PMOS cascode overstressed on its conducting side

In det_stress at sf with VDD 1.98 V, VDDIO 3.6 V and 0 C (schematic), the PMOS cascode XMSHPCa of the vddio_detector enable shifter saw 2.213 V from drain to source 8 ns after EN rose, and XMSHPCb 2.211 V after EN fell. At ss with VDD 1.98 V, 3.6 V and 0 C the figures were 2.242 V and 2.239 V, and det_class at sf with VDD 1.98 V, 3.6 V and 0 C gave 2.213 V on XMSHPCb as EN fell. On the conducting side the NMOS stack pulls the middle node to within a few tens of millivolts of VSS, while the output can only fall to VP plus the cascode's source-gate voltage, which at slow PMOS and 0 C is about 0.7 V for the current of the cross-coupled PMOS that it still fights. The cascode's drain-source voltage is then the whole of that level.

Each side now has an nfet_01v8 diode of 1/0.15 um in deep n-well with its bulk on its source (XMSHDIODEa, XMSHDIODEb) between the middle node and the drain of the NMOS cascode. Through the edge it holds the middle node about one threshold above the foot, and once the branch current has died away it drops to a few hundred millivolts, by which time the output has fallen further. The output's low level and the switch timing are unchanged, because the PMOS cascode stays saturated. In det_stress at sf with VDD 1.98 V, 3.6 V and 0 C both cascodes now peak at 2.053 V, gate to source, which is VDDIO less VP, and their drain-source voltage stays under 1.95 V. det_class at the same conditions no longer has either cascode among its worst devices (largest detector device 2.098 V, XMSHNCa).

Two other cures were tried on a shortened det_stress (EN high for 0.8 us) at the same corner and rejected for their idle cost. Cascodes of 12/0.15 um gave 2.141 V, and lvt cascodes of 4/0.35 um 2.10 V, but both pull the low output further down at ff and 70 C, where the output clamp then sources the difference from VDDIO. With EN low that added 70 nA and 230 nA to the detector's current at ff, VDD 1.98 V, VDDIO 3.6 V and 70 C. The diodes instead take 34 nA off it, because the conducting side's PMOS cascode now has less drain-source voltage and leaks less. The idle bench at ff and 70 C (extracted core) gives 5.742 uA with the pad low and 4.685 uA with it high, against 5.776 uA and 4.719 uA for the same commit without these changes.
