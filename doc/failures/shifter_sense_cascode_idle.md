# Release sense cascode against the idle current

## What failed

Two devices of the release sense passed the 2.15 V aim at VDDIO 3.6 V (core_stress, schematic). The sense cascode XM47 reached 2.253 V from drain to source at sf, 1.98 V, 0 C, and 2.29 V once the faster PG fall of the edge kick was in. While the pull-up is off, sense_mid rests at 0 V, and when PG falls the replica lifts sense_top to VDDIO faster than the 12/0.35 um cascode, slow at sf, charges sense_mid. The replica XM46 and its keeper XM55 reached 2.197 V at fs, 1.98 V, 70 C, because the keeper, an lvt follower at VN with its bulk on VSS, leaves sense_top at 1.41 V against the leakage of XM47.

Every cure of one device cost the other or the idle current, because sense_top's resting level sets XM47's leakage, which runs from VDDIO through the sense chain into the sink whenever the pull-up is off.

## Attempts

Stress from core_stress and idle from core_idle with the pad low, ff, 1.98 V, 3.6 V, 70 C, all schematic with VPS from an ideal stand-in. The idle figure was 5.23 uA before the change.

| Change | Stress | Idle |
|---|---|---|
| resistor of 10 um res_high_po (about 9 kOhm) into the replica's gate | XM47 2.21 V at sf | release sense 0.67 ns slower with 20 um |
| MIM capacitor from sense_top to sense_mid | XM46 2.73 V: the fall of sense_mid drags sense_top down when the replica turns off | |
| XM55 in deep n-well, bulk on source, 0.42/2 um | XM46 2.17 V at fs | 6.69 uA |
| XM47 regular Vt | XM47 2.81 V at sf: it turns on 0.25 V later | 4.92 uA |
| XM47 well on VDDIO | XM47 2.51 V at sf, for the same reason | 5.01 uA |
| XM47 4/0.5 um, keeper 0.42/8 um on its source | XM47 2.53 V at sf | 5.14 uA |
| three 1/0.5 um NMOS diodes from sense_top to sense_mid | XM47 2.37 V at sf | 5.18 uA |

## Fix

An lvt NMOS diode XM60 (8/0.15 um, deep n-well, bulk on source) between sense_mid and the NMOS cascode XM54 makes sense_mid rest a threshold above the chain, so XM47 starts from there when the replica turns on. XM47 is 30/0.6 um in six fingers: the width charges sense_mid in time at sf, 0 C, and the length keeps its leakage at ff, 70 C small. XM55 is 0.42/8 um in deep n-well with its bulk on sense_top, so it holds sense_top at VN less an unraised threshold and feeds little leakage. A 4 x 4 um MIM capacitor from sense_mid to sense_low keeps XM54 under 2.15 V when the sink turns on. With the cascode at 24/0.6 um XM47 still reached 2.152 V.

| Figure | Result |
|---|---|
| XM47, sf, 1.98 V, 3.6 V, 0 C | 2.161 V in six fingers, as drawn; in one finger 2.136 V was the largest shifter stress of the case (XM54, gate-source) |
| XM46, fs, 1.98 V, 3.6 V, 70 C | under 2.13 V |
| core_idle with the pad low, ff, 1.98 V, 3.6 V, 70 C | 5.22 uA, 0.1 uA of it in the VPS stand-in |
