# ring_p nodes above VDD

In the driver bench at ff (VDD 1.98 V, 0 C, schematic), ring_p's stage outputs rose 0.20 to 0.23 V above VDD on every cycle, and twelve devices saw 2.21 to 2.24 V, the worst the gate-source voltage of the output buffer. Each stage's weak pull-up was one pfet_01v8_lvt of 0.42/2.4 um with its gate on the stage input. While the output is high that device is in triode, and about half of its 8 fF channel capacitance couples the slowly rising input into the output just before the strong NMOS pulls it down.

The weak pull-up is now a short switch (pfet_01v8_lvt, 0.42/0.6 um) next to the output and an equal device above it whose gate is held at VSS, and each stage output carries an nfet_01v8 gate capacitor of 1.7/1.78 um that sets the period. The switch's channel is a tenth of the old device's, so the coupled charge is small against the load. The largest ring_p device voltage in det_ring at ff is now 2.06 V, and the stage outputs stay within 0.1 V of the rails at every corner and crossing run (det_ring, schematic). The count range and the skew separation are in the ring_n stack coupling note.
