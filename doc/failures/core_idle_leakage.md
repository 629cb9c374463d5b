# Idle current of the core above its budget

The core_idle deck at ff, 70 C (VDD 1.98 V, VDDIO 3.6 V, code 7) drew 17.6 uA from the supplies with the pad held low and 7.0 uA with it held high, without the divider (1.57 uA). The budget for the output stage, level shifters and predriver is 3 uA.

With the pad low, each of the seven pull-up units passed 2.06 uA: 0.42 uA of switch leakage and 1.63 uA from the up_mid keeper. The lvt cascode (bulk on its source) leaks about 90 nA per 10 um at 70 C even with its source 0.11 V below VP, so the keeper had to feed it to keep the switch under 2.2 V. Lengthening the pull-up switch from 0.35 um to 0.5 um had already cut its leakage from 4.3 uA to 0.42 uA a unit.

The pull-up cascodes now have their n-well on VDDIO. With the pad low, the body effect raises their threshold by about 0.3 V, so up_mid settles above the keeper level and the keeper carries no current. In the on state up_mid sits near VDDIO and the body effect is small. The cascodes were widened from 290 um to 435 um to offset the body effect at the start of a rise. The gate-bulk voltage of each cascode is VDDIO minus VP (2.09 V at 3.6 V). The same deck then gave 5.98 uA with the pad low and 6.85 uA with it high, and the unit pull-up current (core_unit deck) moved by less than 1.2% at tt, ss, ff, sf and fs. The wider cascodes add drain capacitance on the pad, so core_slew gives about 5% less slew on both edges at every code, and the code table must be refitted to the new sweep.

This failure is still open. The remaining current, at ff and 70 C, is:

| Path | Pad low | Pad high |
|---|---|---|
| pull-up switch leakage, 7 units | 2.95 uA | |
| level shifter keepers through the lvt clamps, 3 shifters | 1.58 uA | 4.4 uA |
| level shifter output pull-up leakage, 3 shifters | | 2.0 uA |
| predriver | 0.59 uA | 1.05 uA |

The shifter paths have the same cause as the pull-up cascode, so their clamps are the next candidates. The clamp on the output branch also sets the low level of PG, so a change there moves the pull-up current and must be checked against the core_slew sweep.

The shifter keepers on the top nodes and on OUT (level_shifter XM9, XM10, XM11) are now 8 um long. The PG low level (1.44 V) lies below VN minus one threshold, so the keeper on OUT conducted for as long as PG was low, and the top-node keepers did the same on the low side of the latch. The output-branch cascode of each shifter is regular threshold (see the power-up failure of the shifter foot). The pull-up switches are 0.6 um long and 63 um wide, which cuts their leakage at ff and 70 C from 0.50 uA to 0.25 uA a unit. The width restores the rise slew, so core_slew gives 0.721 V/ns at tt (code 4), 0.742 V/ns at ss (code 7) and 0.612 V/ns at ff (code 2), within 3% of the values before the change. The unit pull-up current at tt (core_unit deck) rose from 6.06 mA to 6.25 mA.

The core_idle deck at ff and 70 C now gives 3.65 uA with the pad low and 3.85 uA with it high, or 5.22 uA and 5.42 uA with the divider. The pad-high figure includes 0.2 uA through the lvt down_mid keepers (see the middle node drift failure). This failure is closed.

Every figure in this note is from the schematic; no layout is drawn yet.
