# Release sense set while PG is still low

## What failed

At fs, 1.62 V, 3.6 V, 70 C the release sense reported the pull-up off about 0.1 ns after INB rose, while PG was still at its low level. In core_slew at code 4 (schematic) NG reached mid-swing 0.55 ns before PG came within 0.35 V of VDDIO, and the falling-edge gate margin was -0.58 ns. When INB turns the sink on, the 3 um sink XM49 pulls more current than the VDD follower XM48 can pass at slow NMOS and 1.62 V, so sense settles at 0.73 V instead of near VDD less a threshold. The lvt inverter then holds OFF at 1.0 V, which the predriver's NAND reads as set.

## Fix

The sink is 2 um and the replica XM46 10/0.6 um (8/0.6 um before), so the sink never pulls sense under the follower's level while the replica conducts and the sense trips only with PG close to VDDIO. A 1 um sink tripped later still, but took 1.35 ns from release to NG with the wider sense cascode that the next note needed. In the same case sense now rests at 0.83 V, OFF at 0.12 V, until PG is released.

## Result

core_slew, schematic, VPS from an ideal stand-in:

| Case | Gate margin on the fall, before | After | Release to NG at mid-swing, after |
|---|---|---|---|
| fs, 1.62 V, 3.6 V, 70 C, code 4 | -0.58 ns | 0.41 ns | 0.44 ns |
| sf, 1.62 V, 3.0 V, 0 C, code 4 | -0.22 ns | 0.36 ns | 0.40 ns |
| fs, 1.98 V, 3.0 V, 0 C, code 7 | | 0.18 ns | 0.22 ns |
| sf, 1.98 V, 3.0 V, 0 C, code 7 | | 0.23 ns | 0.28 ns |

Over the 40 corners of process, VDD 1.62 and 1.98 V, VDDIO 3.0 and 3.6 V and 0 and 70 C at code 7 (core_slew, schematic, VPS from the bench stand-in) the fall margin is 0.17 to 0.83 ns, smallest at fs, 1.62 V, 3.6 V, 0 C. The drawn sense is much slower, which the note on the falling edge of the drawn core gives.
