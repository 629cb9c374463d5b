# Input-to-pad delay of the extracted core

## What failed

The input-to-pad delay of the core must stay under 7 ns. With the final cells (the level shifter's 200 um output clamp and the predriver's gate loads on data_b and up_b), the drawn core as first fitted to them gave the following on layout_core_slew at each corner's calibrated codes. The tt figures on the schematic of the same cells come from run made before commit 0e512c7

| Corner | Netlist | Run | Rise delay (ns) | Fall delay (ns) | Rise slew (V/ns) | Fall slew (V/ns) |
|---|---|---|---|---|---|---|
| tt | schematic | run made before commit 0e512c7 | 5.42 | 4.97 | 0.615 | 0.770 |
| tt | extracted | run made before commit 0e512c7 | 9.32 | 9.49 | 0.555 | 0.662 |
| ss | extracted | run made before commit 0e512c7 | 9.65 | 13.01 | 0.788 | 0.615 |
| ff | extracted | run made before commit 0e512c7 | 7.15 | 7.27 | 0.616 | 0.748 |

## Cause

The predriver's delay line and the level shifters' latches are driven by small devices, and the gate lines run far. Magic's wiring capacitance on the heaviest nodes is given below, in fF, for the core as first fitted to the final cells (run made before commit 0e512c7) and as now drawn (run made before commit 0e512c7), both extracted.

| Node | First fit | Now |
|---|---|---|
| delay1, delay2, delay3 | 14.3, 13.7, 13.5 | 12.7, 12.7, 13.1 |
| top_a, top_b (each shifter) | 34.1, 38.6 | 35.2, 39.8 |
| PI0, PI1, PI2 | 95.7, 166.0, 204.0 | 40.7, 54.6, 63.2 |
| PIB0, PIB1, PIB2 | 110.7, 175.9, 195.7 | 49.4, 61.7, 71.3 |
| PG0, PG1, PG2 | 187.6, 216.7, 266.7 | 151.2, 171.0, 233.2 |
| NG2 | 157.6 | 150.9 |

Most of what is left on PG2 belongs to the devices' own wiring and to the gate line across its four units. About 32 fF of it couples to out_center inside the shifter's output clamp and about 49 fF to VDDIO in the pull-up devices, and the line runs about 520 um over units 3 to 6.

## What was done

On earlier cells, the first drawing gave 12.9 ns and 15.4 ns (run made before commit 0e512c7). Putting the predriver's nodes and supplies nearest its row, lowering the predriver's row, tying each body on its source across the device, crossing each gate line between the channels above its own units, and placing each shifter's latch between its cascodes and its keepers brought that to 9.35 ns (runs made before commit 0e512c7 to slew_tt6, extracted).

On the final cells, the floor plan of row B was changed without touching a schematic. The three shifters now sit side by side next to the predriver, and their bias chains (the VPS diodes and loads, which join only the shifters' bias and supply buses) follow all three. The PI and PIB buses have a free track between each two, and so do the nodes of the delay line. The latch and cascode nodes stay between quiet buses. An intermediate layout put the shifters' own nodes on the predriver's tracks with free tracks between them instead of quiet buses. It gave nearly the same delay, but raised the coupling from center_a to center_b from 0.09 to 2.6 fF and from foot_a to foot_b from 1.8 to 6.0 fF, which is the hazard described in the failure note on the shifter latch coupling, so it was dropped.

| Layout at tt | Run | Rise delay (ns) | Fall delay (ns) | Rise slew (V/ns) | Fall slew (V/ns) |
|---|---|---|---|---|---|
| first fit | run made before commit 0e512c7 | 9.32 | 9.49 | 0.555 | 0.662 |
| intermediate, dropped | run made before commit 0e512c7 | 8.75 | 9.23 | 0.554 | 0.665 |
| now drawn | run made before commit 0e512c7 | 8.72 | 9.26 | 0.554 | 0.664 |

All three rows are extracted. The layout as now drawn gives the following at every corner (run made before commit 0e512c7, extracted), and its area grows from 0.322 to 0.336 mm².

| Corner | Rise delay (ns) | Fall delay (ns) | Rise slew (V/ns) | Fall slew (V/ns) |
|---|---|---|---|---|
| tt | 8.72 | 9.26 | 0.554 | 0.664 |
| ss | 9.31 | 12.67 | 0.792 | 0.617 |
| ff | 6.99 | 7.19 | 0.617 | 0.747 |

On the same layout, layout_core_stress at ff gives 2.200 V (run made before commit 0e512c7, extracted, on level_shifter XM7 of xshifter1), as before.

## Open

The fall delay is still over the limit at every corner, by 2.3 ns at tt, 5.7 ns at ss and 0.2 ns at ff. The step from the intermediate layout to the present one halved the PI and PIB wiring again, while each latch node gained about 8 fF, and the delay moved by less than 0.05 ns, so the routing of these nets is no longer the lever. The remaining delay needs the delay line and the latch sized for the drawn loads, or a floor plan in which the predriver and each shifter sit over the units that they drive. Only tt was simulated for the intermediate layout.

## Fix

The predriver's data and enable gates, the shifter latch and the NG pull-ups were resized for the drawn loads, and the delay line was replaced by a release sense in each shifter (doc/failures/core_release_wait.md). The extracted driver bench now gives 6.50 to 6.77 ns at ss, 5.84 to 6.12 ns at tt and 5.16 to 5.17 ns at ff (runs made before commit 4c7e37f).
