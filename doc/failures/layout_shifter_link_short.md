# Shifter feet shorted to VSS by the supply links

## What failed

The first drawing of the shifters without their VPS strings, with the edge-kick and sense capacitors placed in row B after each shifter's devices, did not match its schematic: netgen found 235 devices against 238, and foot_a of xshifter1 and xshifter2 on VSS (the foot keepers XM12 of both merged into one device). The placement loop reset the row's previous well kind after the capacitors, so the next shifter's first device (the pfet XM12) got no row gap and sat under the VSS link spine that joins channels B and D 3.8 um after the previous shifter. The spine's metal2 touched XM12's body tie, which is on foot_a.

## Fix

The row keeps the well kind of the last device across the capacitors, so the 1.4 um gap between p-wells returns and the spine lies clear. The drawn core then matches its schematic uniquely and Magic's DRC finds no error.
