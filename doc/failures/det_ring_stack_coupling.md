# ring_n stack node coupled below ground

In the driver bench at ff (VDD 1.98 V, 0 C), the top device of one 16-device NMOS pull-down stack in ring_n saw 2.29 V from drain to source when ring_enable fell and the ring stopped. Every device of the stack had its gate on the stage input, so when the input fell the inner nodes floated and the gate charge coupled them to -0.25 V while the stage output was high. Only junction leakage restored them, so the stopped ring held that voltage. At tt the same effect stayed near 2.05 V.

A first attempt put an nfet_01v8 of 1/0.15 um with its gate on VDD between each stage output and its stack. Its source starts each falling edge near VDD less one threshold, so it conducts weakly just when the edge begins. ring_n fell from 117 to 104 MHz at tt and below 50 MHz at ss (det_ring), under the 60 MHz floor of the count range, and the attempt was taken back.

Each stage now has one short switch (nfet_01v8, 0.42/0.15 um, gate on the stage input) next to the output and one device of the same size below it whose gate is held at VDD. The node between them is always tied to VSS through a conducting channel, so nothing floats when the switch opens and the switch never holds more than VDD. The period is set by a gate capacitor of nfet_01v8 (3/3 um) on each stage output, which keeps the pull-down in short-channel saturation. A MOS gate is used rather than MIM, because the kit's passives corner (high at ss, low at ff) would widen the count range. The same scheme is used in ring_p with pfet_01v8_lvt of 0.42/0.6 um, the flavour and length of the pull-up switch.

Two kicks remained in the first stage. The enable pull-up (pfet_01v8_hvt, 3/0.15 um) lifted ring0 to 2.19 V at ff when EN rose (det_ring, ff), so it is now 0.42/0.15 um. In ring_n the held-on device of stage 0 takes EN on its gate, and when EN fell while ring6 was low it coupled foot0 below ground, which put 2.22 V across the stage-0 switch (det_ring, ff). In ring_p the enable foot device did the same to enable_foot, 2.22 V across the stage-0 pull-down at ss with VDD 1.98 V and 0 C. Both nodes now carry a gate capacitor held on by VDD (1/1 um in ring_n, 1.5/1.5 um in ring_p), and the ring_p foot device is 1/0.15 um instead of 2/0.15 um.

Counts over the controller's 1 us window and terminal voltages in det_ring (schematic). The stress column is the bench's figure over every device, including its own enable and load buffers, from the solver's time points with a 10 ps maximum step through start and stop.

| Corner | VDD (V) | Temperature (C) | ring_n (MHz) | ring_p (MHz) | N/P ratio | stress (V) |
|---|---|---|---|---|---|---|
| ss | 1.62 | 0 | 77.3 | 70.4 | 1.10 | 1.87 |
| ss | 1.62 | 70 | 71.9 | 67.9 | 1.06 | 1.78 |
| ss | 1.98 | 0 | 114.4 | 104.3 | 1.10 | 2.11 |
| tt | 1.8 | 25 | 122.1 | 115.2 | 1.06 | 1.93 |
| ff | 1.98 | 0 | 176.2 | 180.8 | 0.97 | 2.10 |
| ff | 1.62 | 70 | 121.6 | 114.0 | 1.07 | 1.74 |
| sf | 1.62 | 0 | 114.4 | 78.2 | 1.46 | 1.83 |
| sf | 1.98 | 70 | 146.1 | 110.0 | 1.33 | 2.08 |
| fs | 1.62 | 70 | 83.9 | 97.7 | 0.86 | 1.76 |
| fs | 1.98 | 0 | 133.4 | 158.6 | 0.84 | 2.11 |

The N/P ratio separates sf from tt by at least 23% and fs by at least 17% over these runs and the det_count grid. The largest voltage on a ring device is 2.09 V (the enable gate itself, as the bench's buffer overshoots). With EN low both rings together draw under 0.7 nA at ss, 2.0 nA at ff and 0 C, and up to 94 nA at fs and 70 C, where the lvt devices of ring_p leak.
