# strongarm nodes above VDD on every compare

In det_class at ff (VDD 1.98 V, 0 C, schematic), compare_high's latch_n rose to 2.22 V when the strobe fell. On reset the low latch node and both diff nodes are precharged within about 200 ps, and the rising side couples the high side up through the channel of the 2/0.5 um latch devices, which are on until the other node passes their threshold. The gate of the latch NMOS and of the decide inverter then saw 2.22 V to VSS. In the same run the NOR set-reset latch of compare_low had its inner PMOS stack node (nor_n) lifted to 2.20 V when decide_p rose, because the node floats while both devices of the stack are off, and it stayed there for tens of nanoseconds.

Both latch nodes now carry an equal nfet_01v8 gate capacitor of 2/1.5 um, which holds the overshoot to 0.13 V. The NOR latch is replaced by a set-reset latch of single devices on each output: an nfet_01v8 of 0.84/0.15 um set by each decide node, and a cross-coupled pair of inverters with weak 0.42/0.5 um PMOS to hold the state. No node of the comparator is in a series stack that can float. The largest comparator device voltage in the same run is now 2.11 V (latch_n at reset), and the decisions are unchanged at every corner of det_class.

The input pair, the latch devices and the input capacitors are unchanged, so the offset figures of the comparator offset note still describe the input stage. The common-mode kick of a strobe on the taps and on VREF is 19 mV at ff and 11 mV at ss (det_class), the same with and without the input switches, because it is set by the input pair's channel charge on the 2 pF input capacitors.

The tail and the isolation switches of the note strongarm offset above 10 mV have since brought this kick down to 1.5 mV at ff and 0.7 mV at ss (det_class).
