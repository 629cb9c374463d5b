# Pull-down middle nodes lifted by the extracted pad coupling

## What failed

The first extraction of the drawn output stage, before the middle-node capacitors were in the schematic, gave 46 fF from PAD to each down_mid (the 40 source-drain stripe pairs of the cascode give about 31 fF of it). On every rising pad edge all seven down_mid nodes rose together, and the pull-down switches reached 2.27 V from drain to source at ff, 3.6 V, 0 C, against 2.2 V (core_stress, run made before commit 1d34de3, extracted; output_stage XM10 and XM16). The schematic reaches 2.13 V on the same bench (layout_core_stress, run made before commit 1d34de3).

## Cause

An off unit's down_mid is held only by its keeper, so the pad edge divides onto it through the cascode's source-drain coupling, and extraction adds the stripes' own coupling to the device's.

## Fix

A 10 x 10 um MIM capacitor (about 0.2 pF) from each down_mid to VSS, from the schematic, drawn in the capacitor row under each unit and joined to down_mid by a metal2 link between the unit's switch and keeper. With it, and the cascode bias decoupling drawn in the same row, layout_core_stress at ff gives 2.199 V on the output stage (run made before commit 1d34de3, extracted), the worst device then being a pull-up switch.
