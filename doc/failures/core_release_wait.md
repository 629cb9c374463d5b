# Pull-down wait and level shifter speed on the drawn core

## What failed

The extracted core missed the 7 ns delay row at every corner (12.1 ns at ss, 9.5 ns at tt and 7.2 ns at ff, driver bench). The causes are given in the note on the wiring delay of the drawn core. Resizing the delay line and the shifter latch for the drawn loads brought the delay under 7 ns, but it exposed a second failure. A fixed VDD-domain delay line cannot cover the pull-up's release. At VDDIO 3.0 V the release takes about 2.45 ns on the extracted core whatever the process, VDD and temperature, while the line's delay changed by 1.5 ns between ss at 1.62 V and fs at 1.98 V, 70 C. With the line sized for 6.0 ns at ss, the falling-edge gate margin at code 7 was -0.78 ns at fs, 1.98 V, 3.0 V, 70 C (extracted, runs made before commit 4c7e37f).

## Fix

Each level shifter now reports its own release. A replica of a pull-up switch (8/0.6 um lvt, gate on PG) feeds a VDD-domain sense node through a PMOS cascode at VP, an NMOS cascode at VN and an NMOS clamp at VDD, against a sink biased from VP and enabled by INB. The sense node falls only once PG is within about a threshold of VDDIO, and an inverter drives OFF high. The predriver's pull-down enable is a NOR of the data request and the NAND of the three OFF flags, so the delay line is gone. A disabled segment's shifter holds PG high, so its flag is always set.

Three details mattered.

| Detail | Failure seen | Fix |
|---|---|---|
| sink switched from VDD | at VDD 1.98 V the sink beat the replica early, margin -0.29 ns | sink biased from VP, enable switch in series |
| sense plateau | with narrow clamps the sense rested at 0.70 V while the replica conducted, below the inverter's threshold at fs, 70 C, margin -0.88 ns | 8 um clamps and an lvt inverter input |
| sense_top resting level | leakage set it, 1.38 V at ff, so the replica saw 2.22 V; with the cascode's well on VDDIO it rose to 2.25 V on the cascode | cascode well on its source and a keeper from VDDIO at VN |

The latch was resized at the same time. The feet are 2 um, the a-side latch PMOS 1.2 um, the b-side 2.4 um (it also charges the 48 um PG pull-up's gate) and the PG pull-up 48 um. Wider feet (6 um) and a 72 um PG pull-up gave 6.2 ns at ss but drove the cascodes level_shifter XM2 and XM6 to 2.30 to 2.34 V drain-source on the schematic at ff. A 2.55 fF coupling from top_a to center_b inside the device row pulled center_b under ground on the first rising edge, so a foot keeper now sits between the two cascodes in the row.

## Result

| Corner | Delay (ns) | Stress (V) | Run |
|---|---|---|---|
| tt | 5.84 to 6.12 | 2.069 | run made before commit 4c7e37f, driver bench, extracted |
| ss | 6.50 to 6.77 | 2.071 | run made before commit 4c7e37f, driver bench, extracted |
| ff | 5.16 to 5.17 | 2.194 | run made before commit 4c7e37f, driver bench, extracted |

The driver bench prints a delay for each edge direction, given here as a range. On the schematic the falling-edge gate margin at code 7 is 0.095 ns or more at 39 of 40 crossings of process, VDD, VDDIO and temperature, and -0.002 ns at sf, 1.98 V, 3.0 V, 0 C. On the extracted core it is 0.6 to 1.2 ns at tt, ss and ff, because the drawn sense node is slower. core_stress at ff gives 2.198 V on the extracted core (level_shifter XM7 of xshifter1 on the first edge). The ground current now rises at 64 to 77 mA/ns (extracted), against 11 to 19 mA/ns with the old core, because the NG pull-ups were widened for the drawn NG lines.

## Found in the whole signoff run

The whole signoff run of the first release-sense revision (clean clone of commit 4c7e37f) failed two rows that the block runs above had not reached. The driver bench at sf gave 2.233 V, from the shared VPS line dipping on an edge (gate-drain of the output clamp level_shifter XM16 and the cascode level_shifter XM2 in xshifter0, gate-source of level_shifter XM6), because the wider PG pull-up and the faster latch move more charge through those gates. The power-up bench at ff gave 2.268 V on the replica level_shifter XM46 (VDDIO first), because the sense_top keeper, a regular NMOS with its bulk on VSS, only held sense_top at VN less 1.5 V. The VPS capacitors were doubled (6 to VDDIO and 8 to VSS a shifter, the 3:4 split kept) and the keeper is now an lvt device.

With those two changes the power-up bench at ff still gave 2.233 V with VDD first (run made before commit 611fd93). While VP and VN were still low the sense nodes floated near 0.73 V, all three OFF flags sat half-way, and when the keepers snapped the flags fell together and kicked the predriver's ready_b stack nodes to -0.25 V (predriver XM66 at 2.23 V). A weak pull-down enabled by INB (0.42/4 um) now holds each sense node low while the pull-up is meant to be off. The power-up bench at ff then gives 2.09 V (VDD first) and 2.177 V (VDDIO first), and the driver bench gives 2.184 V at sf and 6.67 to 6.80 ns at ss, extracted (runs made before commit 611fd93; the driver runs predate the weak pull-down).
