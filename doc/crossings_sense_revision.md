# Crossings of the release-sense revision

The crossings record (doc/crossings.rst, `make crossings`) predates the resized release sense, so
the rows that this revision touched were rerun at the supply and temperature crossings of that
record on the extracted driver core, with the other blocks as schematics: core_stress at all 26
crossings and the driver bench at six of them. Each is one `signoff sim` run of commit 189b966
(runs /tmp/xc/BENCH_CASE). The passive crossings, det_ring, det_stress and det_class were not
rerun.

## Driver bench

| Crossing (process, VDD, VDDIO, temperature) | Rise slew (V/ns) | Fall slew (V/ns) | Delay (ns) | Stress (V) | Bit errors |
|---|---|---|---|---|---|
| ss, 1.98 V, 3.0 V, 0 C | 0.747 | 0.802 | 5.61 | 2.136 | 0 |
| ff, 1.62 V, 3.6 V, 70 C | 0.759 | 0.731 | 6.11 | 2.273 (output XM7, drain-source) | 0 |
| sf, 1.98 V, 3.0 V, 0 C | 0.677 | 0.688 | 5.50 | 2.143 | 0 |
| fs, 1.62 V, 3.6 V, 0 C | 0.731 | 0.702 | 6.60 | 2.263 (xshifter2 XM54, drain-source) | 0 |
| ss, 1.62 V, 3.49 V, 0 C (above the high VDDIO boundary) | 0.767 | 0.826 | 6.73 | 2.307 (xshifter1 XM16, gate-source) | 0 |
| ff, 1.98 V, 3.10 V, 0 C (below the low VDDIO boundary) | 0.667 | 0.743 | 5.27 | 2.144 | 0 |

Slew, delay, bit errors and the class read hold at all six. The slews given are the slowest edge of each direction.

## core_stress

| Crossing (process, VDD, VDDIO, temperature) | Stress (V) | Worst device |
|---|---|---|
| ff, 1.98 V, 3.49 V, 0 C | 2.13583 V | xshifter1_xm7 vgd 2.1358 V |
| ff, 1.98 V, 3.18 V, 0 C | 2.08562 V | xpredriver_xm14 vgs 2.0856 V |
| ff, 1.98 V, 3.41 V, 0 C | 2.09018 V | xshifter1_xm7 vgd 2.0902 V |
| ff, 1.98 V, 3.1 V, 0 C | 2.08562 V | xpredriver_xm14 vgs 2.0856 V |
| ff, 1.62 V, 3.6 V, 70 C | 2.26695 V | xshifter1_xm18 vgs 2.2670 V |
| ff, 1.62 V, 3.0 V, 70 C | 1.88557 V | xshifter1_xm2 vds 1.8856 V |
| fs, 1.98 V, 3.6 V, 0 C | 2.23956 V | xshifter1_xm54 vds 2.2396 V |
| fs, 1.98 V, 3.6 V, 70 C | 2.28361 V | xshifter1_xm2 vds 2.2836 V |
| fs, 1.62 V, 3.6 V, 0 C | 2.27714 V | xshifter1_xm18 vgs 2.2771 V |
| fs, 1.62 V, 3.6 V, 70 C | 2.27984 V | xshifter1_xm6 vds 2.2798 V |
| fs, 1.62 V, 3.0 V, 0 C | 1.9654 V | xshifter1_xm54 vds 1.9654 V |
| sf, 1.98 V, 3.0 V, 0 C | 2.08537 V | xpredriver_xm14 vgs 2.0854 V |
| sf, 1.98 V, 3.0 V, 70 C | 2.09485 V | xpredriver_xm14 vgs 2.0949 V |
| sf, 1.98 V, 3.6 V, 0 C | 2.40512 V | xshifter2_xm16 vgs 2.4051 V |
| sf, 1.62 V, 3.0 V, 0 C | 2.03529 V | xoutput_xm8 vds 2.0353 V |
| sf, 1.62 V, 3.0 V, 70 C | 1.94155 V | xoutput_xm8 vds 1.9416 V |
| sf, 1.62 V, 3.6 V, 0 C | 2.4051 V | xshifter2_xm16 vgs 2.4051 V |
| ss, 1.62 V, 3.49 V, 0 C | 2.27843 V | xshifter2_xm16 vgs 2.2784 V |
| ss, 1.62 V, 3.18 V, 0 C | 2.09686 V | xoutput_xm8 vds 2.0969 V |
| ss, 1.62 V, 3.41 V, 0 C | 2.23197 V | xshifter2_xm16 vgs 2.2320 V |
| ss, 1.62 V, 3.1 V, 0 C | 2.05669 V | xoutput_xm8 vds 2.0567 V |
| ss, 1.62 V, 3.0 V, 0 C | 2.0047 V | xoutput_xm8 vds 2.0047 V |
| ss, 1.98 V, 3.0 V, 0 C | 2.08571 V | xpredriver_xm14 vgs 2.0857 V |
| ss, 1.98 V, 3.0 V, 70 C | 2.08629 V | xpredriver_xm14 vgs 2.0863 V |
| tt, 1.98 V, 3.0 V, 0 C | 2.09564 V | xpredriver_xm14 vgs 2.0956 V |
| tt, 1.62 V, 3.6 V, 70 C | 2.22018 V | xshifter1_xm18 vgs 2.2202 V |

## Misses

Every miss has VDDIO at 3.41 V or above. The output clamp XM16 of the level shifter reaches 2.23
to 2.41 V gate-source with slow PMOS (ss and sf), as in the pending row stress_settled_io_high. At
fs and at ff, 70 C, the shifter's output foot XM18, latch cascodes XM2 and XM6 and sense cascode
XM54 reach 2.22 to 2.28 V, and the driver bench 2.26 to 2.27 V. At VDDIO 3.0 to 3.18 V every
crossing holds, at 1.89 to 2.14 V. These cases stand in signoff/pending (crossings_stress).
