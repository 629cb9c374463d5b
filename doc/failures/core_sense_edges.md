# Release sense cascode on the first edge at sf

## What failed

The whole signoff run of commit 611fd93 gave 2.2615 V on core_stress at sf (stress_settled), on the release sense cascode level_shifter XM47 of xshifter1, drain-source, 3.4 ns after the first rising edge (extracted core). While the pull-up is off the sink and the weak pull-down hold sense_mid at 0 V, and sense_top rests at the keeper's level. When PG falls the replica level_shifter XM46 lifts sense_top to VDDIO in a few tens of picoseconds, while the 8 um cascode, slow at sf where the lvt PMOS threshold moves by 149 mV, charges sense_mid behind it.

## Attempts

| Change | Result (core_stress, extracted core) |
|---|---|
| 30 fF from sense_top to sense_mid (ideal capacitor in the bench) | 2.167 V at sf; 60 fF gave 2.386 V, because sense_mid then drags sense_top down when the replica turns off and level_shifter XM46 sees PG at VDDIO against a low drain |
| a 2/2 um lvt PMOS gate capacitor across level_shifter XM47, keeper 1/0.5 um | 2.166 V at sf, 2.318 V at ff on level_shifter XM46 (the same drag, 2 ns pulses) |
| the same with an 8/0.15 um keeper | 2.166 V at sf and 2.197 V at ff, but the driver bench missed delay at ss (7.026 ns) and the idle row at ff, 70 C (9.3 and 21.0 uA, run made before commit 6f3a3f8): the wide keeper sits within a subthreshold slope of level_shifter XM47's turn-on, so current flows from VDDIO through the sense chain into the sink whenever the pull-up is off |
| level_shifter XM47 16 um, no capacitor, 0.42/1 um keeper | 2.166 V at sf, 2.223 V at ff on level_shifter XM54 (gate-drain), because the whole sense chain went to -0.11 V when INB fell |

The last case showed a second cause. The weak pull-down level_shifter XM56 (0.42/4 um, added in 611fd93) carries about 18 fC of channel charge, and when INB falls with the data the charge splits into the sense node while the chain floats, so sense, sense_low and sense_mid dip under ground together.

## Fix

level_shifter XM47 is 12 um, so it charges sense_mid as fast as the replica lifts sense_top. The sink level_shifter XM49 is 3 um (2.2 um before), which recovers the fall delay that the wider cascode costs. The keeper stays 0.42/1 um. level_shifter XM56 is 0.42/0.5 um, an eighth of the channel charge: at 0.42/1 um the drawn core still gave 2.2013 V on level_shifter XM54 at ff with the 3 um sink (run made before commit fec20f9).

| Run | Figure |
|---|---|
| core_stress, sf (netlist of the fix, run made before commit 6f3a3f8) | 2.166 V, output_stage XM8; level_shifter XM47 no longer the worst device |
| core_stress, ff (netlist of the fix with level_shifter XM56 0.42/0.5 um, run made before commit fec20f9) | 2.198 V, latch cascode level_shifter XM7 on the first edge, as before this change |
| driver bench, ss (run made before commit 6f3a3f8) | delay 6.712 ns rising, 6.548 ns falling; 6.80 ns falling with the 2.2 um sink (run made before commit 6f3a3f8) |
