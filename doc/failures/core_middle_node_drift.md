# Middle nodes drift past the cascode bias while a stack is off

The core_stress deck at ff (VDD 1.98 V, VDDIO 3.6 V, 0 C, code 2) showed 2.28 V source-drain on every pull-up switch and 2.33 V on the level shifter switches after the pad had been held for 20 us. With the stack off, the wide lvt cascode leaks more than the switch, so the middle node creeps one or more thresholds past the cascode gate. In the output stage up_mid settles near 1.3 V with the pad low, and in the shifter the foot nodes rise above VN and the top nodes fall below VP.

Each such node now has a small keeper that sources from a supply, never from VN or VP. A source follower (nfet_01v8, gate VN, bulk on its source) holds up_mid and the shifter top nodes above VN minus one threshold, and a PMOS follower (pfet_01v8, gate VP, bulk on its source) holds down_mid and the shifter feet below VP plus one threshold. A first version used lvt keepers of 1 um by 0.15 um and fed 185 uA from VDDIO through the conducting cascodes at ff, 70 C, with the pad low (core_idle deck). The keepers are now regular threshold and 1 um long, so the level they hold lies near the other cascode's gate and the current they pass is set by their own small size. That brought the pad-low figure down to 43 uA, and the remaining current is described under the core idle leakage failure.

With the pad high at ff and 70 C (core_idle deck), down_mid settled at 2.21 V, so the regular keeper left the pull-down switch above 2.2 V. The down_mid keepers are now lvt PMOS devices, 0.42 um wide and 16 um long. Their length puts the level at which they start to conduct near 2.1 V, and the same deck gives 2.11 V on down_mid for 0.2 uA more supply current. A 2 um lvt keeper held the node far lower but passed several times that current.

The core_stress deck at ff (code 2) now peaks at 2.19 V on the NMOS cascodes of the shifter latches (level_shifter XM3), and the pull-down switches and their keepers reach 2.12 V.

Every figure in this note is from the schematic; no layout is drawn yet.
