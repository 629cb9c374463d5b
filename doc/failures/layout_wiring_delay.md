# Input-to-pad delay of the extracted core

## What failed

On the extracted core the input-to-pad delay at tt is 9.30 ns on the rise and 9.35 ns on the fall (layout_core_slew at codes 4 and 4, run /tmp/runs/layout/slew_tt6, extracted), against 5.44 ns and 4.85 ns on the schematic of the same cells (run /tmp/runs/layout/slew_tt3_sch) and the 7 ns limit. The rise slew falls from 0.573 to 0.516 V/ns and the fall slew from 0.767 to 0.662 V/ns.

## Cause

The predriver's delay line and the level shifters' latches are driven by small devices, and every node of theirs reaches a channel bus through straps of 10 to 30 um. Magic finds 13.5 to 14.3 fF on each of delay1, delay2 and delay3 (most of it the straps' fringe to the substrate), 34 to 38 fF on each shifter's top_a and top_b, about 200 fF on each PI and PIB, 230 fF on PG2 and 160 fF on NG2. On a rising input the delay line alone takes 5.0 ns against 2.3 ns in the schematic, and the shifter's top_b rises 4.8 ns after top_a falls against 2.3 ns, so PG2 falls 3.3 ns later.

## What was done

The first drawing gave 12.9 ns and 15.4 ns (run /tmp/runs/layout/slew_tt2, with the cells as they then were). Putting the predriver's nodes and supplies nearest its row, lowering the predriver's row, tying each body on its source across the device instead of strapping it, crossing each gate line between the channels above its own units, and placing each shifter's latch between its cascodes and its keepers brought the delay of the frozen cells from 10.42 ns to 9.35 ns (runs slew_tt3 to slew_tt6, extracted).

## Open

The remaining delay needs either the delay line and the latch sized for the drawn loads, or a floor plan in which the predriver and each shifter sit over the units that they drive.
