# Clamp bias from two diodes over a resistive load

The level shifter's VPS string (four lvt PMOS diodes over a long PMOS load whose gate is on VSS) gives a drop VDDIO less VPS that rises by 0.40 V from VDDIO 3.0 to 3.6 V at sf, 0 C, because the load runs near its threshold and its current grows eightfold with VPS (0.63 nA at 3.0 V, 5.1 nA at 3.6 V, operating point of core_pg_level, schematic). The output clamp level_shifter XM16 and the latch cascodes level_shifter XM2 and XM6 see that drop from gate to source while their node sits at VDDIO, 2.37 to 2.41 V at sf, 1.62 V, 3.6 V, 0 C.

The string was replaced by one bias for the three shifters: two lvt PMOS diodes (3/0.42 um) from VDDIO, then 12 MOhm to VPS and 30 MOhm from VPS to VSS. The resistive load makes the current follow VPS only linearly, so the drop rises by about 0.21 V from 3.0 to 3.6 V, and the two diodes keep some of the fall with temperature and fast PMOS that the PG undershoot at hot, fast PMOS needs. Runs made before commit 324e214, of the string and of two diodes with ideal resistors for the load and the shifters' own strings removed, all schematic:

| Case | String | Two diodes and resistors |
|---|---|---|
| Drop at sf, 0 C, 3.0 and 3.6 V | 1.97, 2.37 V | 1.90, 2.11 V |
| Drop at fs, 70 C, 3.6 V | 1.57 V | 1.52 V |
| core_stress, sf, 1.62 V, 3.6 V, 0 C | 2.404 V (level_shifter XM16 gate-source), then 2.348 V (output_stage cascode XM8 drain-source at the first rise) | 2.339 V (output_stage XM8 drain-source at the first rise) |
| core_stress, fs, 1.98 V, 3.6 V, 70 C | 2.318 V (level_shifter XM2 drain-source) | 2.351 V (level_shifter XM2 drain-source) |
| core_slew code 7, ss, 1.62 V, 3.0 V, 0 C: rise slew, rise delay | 0.820 V/ns, 4.25 ns | 0.676 V/ns, 4.89 ns |
| core_slew code 7, sf, 1.62 V, 3.0 V, 0 C | 0.746 V/ns, 4.16 ns | 0.645 V/ns, 4.63 ns |
| core_slew code 7, ss, 1.62 V, 3.0 V, 70 C | 0.737 V/ns, 4.63 ns | 0.636 V/ns, 5.15 ns |

The clamps' gate stress at slow PMOS is gone, but the bias fails twice. The latch node top_a settles at VPS plus about 0.22 V at fs, 70 C, so with VPS near 2.08 V the latch cascode level_shifter XM2 carries 2.30 to 2.35 V from drain to source while its center is pulled to ground. At VDDIO 3.0 V the pull-up gate drive falls, so the rise at code 7 is 14 to 17% slower and 0.5 to 0.6 ns later, which would take the driver bench's worst delay at ss (6.69 ns, extracted) past the 7 ns limit.

The bias was not adopted. At VDDIO 3.6 V the latch wants a drop of at least 1.48 V plus the cascode's threshold at its leakage (about 1.73 V at fs, 70 C and 1.98 V at sf, 0 C), while the clamp and the pull-up gate allow at most 2.12 V less the PG undershoot below VPS (1.88 V at fs, 70 C, 2.12 V at sf, 0 C). At 3.0 V the slow corners want the drop near 1.95 V. A bias that meets both ends would have to follow the lvt PMOS threshold one for one on top of a part that holds 1.5 to 1.6 V whatever VDDIO, process and temperature do, which needs a voltage reference that the driver does not have.
