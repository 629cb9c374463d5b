# Level shifter nodes at VDDIO 3.6 V with fast PMOS

## What failed

At VDDIO 3.6 V with fast PMOS (fs, and ff or tt at 70 C) core_stress gives 2.21 to 2.32 V on four parts of each level shifter (schematic and extracted runs made before commit cd7c3cc):

| Device | Case | Cause |
|---|---|---|
| Latch cascodes level_shifter XM2 and XM6, drain-source | 2.318 V at fs, 1.98 V, 70 C; 2.223 V at ff, 1.62 V, 70 C (schematic) | a latch side pulled low has its center at ground while its top node settles at VPS plus the cascode's threshold at its leakage, about 2.3 V when VPS is near 2.05 V |
| Sense cascode level_shifter XM54, drain-source | 2.246 V at fs, 1.98 V, 70 C (schematic) | when INB turns the sink on, sense_low falls 0.8 V in 80 ps while sense_mid, held by the replica through level_shifter XM47, stays at VDDIO for 40 ps |
| Output foot level_shifter XM18 gate-drain, keeper level_shifter XM14 drain-source | 2.265 to 2.277 V at fs, 3.6 V (extracted only) | the drawn 200 um cascode level_shifter XM17 couples 39 fF from out_center into out_foot, so the rise of out_center lifts out_foot by about 0.4 V above its 1.86 V rest |
| Replica level_shifter XM46 and keeper level_shifter XM55, drain-source | 2.215 V at fs, 1.98 V, 70 C (extracted) | level_shifter XM55 is a follower whose level, VN less a threshold raised by body effect, leaves sense_top at 1.41 V |

## Attempt

Each cause had its own part, tried together on the drawn core (commit e6915c8):

- a diode-connected lvt NMOS (20/0.15 um, deep n-well) under each latch cascode, so the low center rests a threshold above ground;
- a 3/1 um PMOS gate capacitor (about 25 fF) from sense_mid to sense_low;
- a 6/2 um NMOS gate capacitor (about 100 fF) on out_foot, with level_shifter XM18 widened from 4 to 6 um;
- level_shifter XM55 in deep n-well with its bulk on sense_top, 8 um long.

core_stress on the extracted core then gave 2.167 V at fs, 1.62 V, 3.6 V, 0 C, 2.191 V at fs, 1.98 V, 3.6 V, 70 C and 2.186 V at ff, 1.62 V, 3.6 V, 70 C, and the power-up bench 2.128 V at ff with VDDIO first (runs made before commit cd7c3cc). A stronger out_foot keeper (level_shifter XM14 4/0.35 um), tried on the way, drew 43 uA with the pad low at ff, 1.98 V, 3.6 V, 70 C, because its clamp level fell under the level at which level_shifter XM17 turns off. level_shifter XM55 at 1 um long lifted sense_top so far that the lvt sense cascode leaked 2.3 uA more into the sink.

## Why it was taken out

The crossings of that revision (runs of commit e6915c8, extracted core) missed the 7 ns delay at three crossings with VDDIO at 3.49 V or above: 7.35 ns at fs, 1.62 V, 3.6 V, 70 C, 7.17 ns at tt, 1.62 V, 3.6 V, 70 C and 7.11 ns at ss, 1.62 V, 3.49 V, 0 C, all on the falling edge. layout_core_slew at fs, 1.62 V, 3.6 V, 70 C, codes 5, gives a fall delay of 6.90 ns before and 7.27 ns after. The drawn wiring of the new nodes, not the devices alone, costs the time, since core_slew on the schematic moves the fall delay by only 0.03 ns: PG is released 0.2 ns later through the slower latch, and OFF comes 0.2 ns later through the loaded sense chain. With only the out_foot capacitor and the keeper kept, the fall delay was still 7.04 ns, because PG now also charges out_foot through level_shifter XM16 and XM17, and the latch cascode level_shifter XM7 reached 2.206 V at the locked ff corner (runs made before commit cd7c3cc).

On the driver bench at those crossings the largest terminal voltage is set by the output stage in any case: the pull-up switch output_stage XM7 reaches 2.25 to 2.31 V from drain to source at fs at both temperatures and at ff, 70 C, when up_mid of an off unit settles low (runs of commit e6915c8). So the shifter changes were taken out. A fix that holds both rows needs the shifter's high-VDDIO nodes clamped without loading PG, the latch or the sense chain, and the output's up_mid held in its window, which ties back to the cascode well note.
