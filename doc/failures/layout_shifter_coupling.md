# Level shifter latch nodes coupled through their buses

## What failed

The first drawn core put each level shifter's own nets on adjacent metal3 buses of the channel that row B faces, in the order top_a, top_b, center_a, center_b, foot_a, foot_b. The buses run the length of the shifter (about 100 um) at 0.4 um spacing, so Magic found 11.3 fF from top_a to top_b, 4.8 fF from center_a to center_b, and 3.6 fF from foot_a to foot_b.

On the extracted core at ff, core_stress gave 2.83 V (run made before commit 1d34de3), on level_shifter XM3 of the active shifter (xshifter1 at code 2), against 2.2 V. The short bench layout_core_stress gave the same 2.825 V (run made before commit 1d34de3). When PI1 falls, level_shifter XM4 lets go of foot_a while the other side's foot_b and center_b fall by about 1.8 V, and the coupling pulls foot_a and center_a to -0.68 V, where a drain junction clamps them, so level_shifter XM3 sees 2.82 V from gate to source. The schematic gives 2.20 V on the shifters in the same bench (run made before commit 1d34de3).

## Cause

Adjacent buses of the two halves of a differential latch. In the schematic those nodes have no capacitance between them.

## Fix

The shifter's own buses are laid between quiet buses: top_a, VDDIO, top_b, VSS, center_a, VN, center_b, VP, foot_a, VDD, foot_b, with a free track between out_center, out_foot and vdd_missing. The cross couplings fall below 0.5 fF, and layout_core_stress at ff gives 2.205 V on the shifters (run made before commit 1d34de3, extracted), as the schematic does. The latch nodes now carry about 20 fF more to the supplies than before.
