# Level shifter nodes at VDDIO 3.6 V with fast PMOS

## What failed

At VDDIO 3.6 V with fast PMOS (fs, and ff or tt at 70 C) core_stress gave 2.22 to 2.32 V on three parts of each level shifter (schematic runs /tmp/s10/o_st_*, extracted runs /tmp/xc of commit 189b966):

| Device | Case | Cause |
|---|---|---|
| Latch cascodes XM2 and XM6, drain-source | 2.318 V at fs, 1.98 V, 70 C; 2.223 V at ff, 1.62 V, 70 C (schematic) | a latch side pulled low has its center at ground while its top node settles at VPS plus the cascode's threshold at its leakage, about 2.3 V when VPS is near 2.05 V |
| Sense cascode XM54, drain-source | 2.246 V at fs, 1.98 V, 70 C (schematic) | when INB turns the sink on, sense_low falls 0.8 V in 80 ps while sense_mid, held by the replica through XM47, stays at VDDIO for 40 ps |
| Output foot XM18 gate-drain, keeper XM14 drain-source | 2.265 to 2.277 V at fs, 3.6 V (extracted only) | the drawn 200 um cascode XM17 couples 39 fF from out_center into out_foot, so the rise of out_center lifts out_foot by about 0.4 V above its 1.86 V rest |

## Fix

- A diode-connected lvt NMOS (20/0.15 um, deep n-well, bulk on its source) sits under each latch cascode, between center and the NMOS cascode. The low center now rests a threshold above ground, and the top node's low level, which drives the PG pull-up, does not move.
- A 3/1 um PMOS gate capacitor (about 25 fF, own n-well on sense_mid) joins sense_mid to sense_low, so sense_mid follows the sink's first step.
- A 6/2 um NMOS gate capacitor (about 100 fF) holds out_foot against the coupling, and XM18 is 6 um instead of 4 um to discharge it as fast. The wider XM18 also pulls PG down sooner, so the rise delay at ss, 1.62 V, 3.0 V, 0 C, code 7 is 3.94 ns instead of 4.25 ns (core_slew, schematic).

A stronger out_foot keeper (XM14 4/0.35 um) was tried first and drew 43 uA at ff, 1.98 V, 3.6 V, 70 C with the pad low, because its clamp level falls under the level at which XM17 turns off, so XM16, XM17 and XM14 conduct together.

The sense_top keeper XM55 rested sense_top at 1.41 V at fs, 1.98 V, 3.6 V, 70 C, where the replica XM46 carried 2.215 V, and the whole signoff run of commit 324e214 gave 2.208 V on XM46 at power-up at ff with VDDIO first. Five times the width moved it by 8 mV, because XM55 works as a follower whose level is VN less a threshold raised by body effect. XM55 now sits in deep n-well with its bulk on sense_top. At 1 um long it lifted sense_top so far that the lvt sense cascode leaked 2.3 uA more into the sink with the pad low; at 8 um long the keeper limits that leakage to 0.21 uA for the three shifters.

## Result

core_stress on the extracted core (runs /tmp/s10/z_*, /tmp/s10/w_*): 2.167 V at fs, 1.62 V, 3.6 V, 0 C; 2.186 V at ff, 1.62 V, 3.6 V, 70 C; 2.163 V at tt, 1.62 V, 3.6 V, 70 C. With the keeper change, core_stress gives 2.191 V at fs, 1.98 V, 3.6 V, 70 C (XM55 drain-source), and the power-up bench 2.128 V at ff with VDDIO first (runs /tmp/s10/u_*). The idle current at ff, 1.98 V, 3.6 V, 70 C rises from 5.22 to 5.43 uA with the pad low and is unchanged with it high (core_idle, extracted), and slew at code 7 is unchanged within 0.2%. The slow-PMOS cases at 3.6 V are not touched by this fix (see the clamp bias and cascode well notes).
