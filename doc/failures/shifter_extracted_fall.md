# Falling edge of the edge-kick shifter on the drawn core

## What failed

The drawn core of the edge-kick shifter meets its schematic (DRC clean, netgen match), but its falling edge is slower than the revision before it. core_slew at code 4 on the extracted core, VPS from the bench stand-in:

| Stage, fs, 1.62 V, 3.6 V, 70 C | Before | After |
|---|---|---|
| DIN to PI, fall | 0.89 ns | 1.33 ns |
| PI to PG released | 1.63 ns | 1.74 ns |
| PG released to NG at mid-swing | 0.76 ns | 1.77 ns |
| fall delay | 7.64 ns | 9.21 ns |
| rise delay | 7.48 ns | 6.10 ns |

The release sense is 1.3 ns slower drawn than on the schematic (0.44 ns). The sense nodes now run as five tracks along each shifter, and the 30 um cascode XM47 and the diode XM60 add their own capacitance, so the 2 um sink takes longer to drain the charge that sense_top and sense_mid hold when the replica turns off. The PI and PIB lines also carry the 0.2 pF edge kicks, which slows the predriver's fall.

## Attempts

| Change | Extracted fall delay, fs, 1.62 V, 3.6 V, 70 C | Schematic fall margin at code 7, fs, 1.62 V, 3.6 V, 0 C |
|---|---|---|
| none (2 um sink) | 9.21 ns, release sense 1.77 ns | 0.17 ns |
| 4 um sink | 8.21 ns, release sense 0.78 ns | -0.39 ns |
| 3 um sink, PIB pull-ups 8 um and PI pull-downs 5 um in the predriver | 8.15 ns, DIN to PI 0.91 ns | -0.21 ns |

A sink strong enough for the drawn sense nodes trips the schematic sense before the pull-up is off, so the sink alone cannot serve both. The fix still open is a sense whose threshold does not depend on how fast its own nodes discharge, or a drawn sense chain with short nodes beside the replica.

## Fix taken

With pbias in the drawn core in place of the stand-in, the edge kicks of 10 x 10 um also took the drawn top_a 2.27 V under VDDIO at sf, 1.62 V, 3.6 V, 0 C (level_shifter XM1, XM5 and XM9, core_stress, extracted). Three variants of the drawn core were run on the driver bench at ss and on core_stress at that crossing, all extracted, before commit 2ef204b:

| Sink XM49 | Kick C15, C16 | Keepers XM9, XM10 | Fall delay at ss (driver bench, ncode 6) | core_stress, sf, 3.6 V, 0 C |
|---|---|---|---|---|
| 2 um (as above) | 10 x 10 um | 1/0.5 um | 7.93 ns | 2.271 V, level_shifter XM5 |
| 3 um | 8 x 8 um | 2/0.5 um | 7.50 ns | 2.223 V, output_stage XM8 |
| 4 um | 7 x 7 um | 2/0.5 um | 7.22 ns | 2.220 V, output_stage XM8 |
| 6 um | 7 x 7 um | 2/0.5 um | 6.89 ns | 2.220 V, output_stage XM8 |

The 6 um sink with 7 x 7 um kicks and 2/0.5 um keepers is taken. The shifter's own devices stay under 2.2 V there, and the extracted falling-edge gate margin at code 7 is 0.14 ns at ff and 0.37 ns at tt (layout_core_slew). On the schematic the same sink trips the sense early, with a margin of -0.14 to -0.18 ns at code 7 at ff, ss and fs (core_slew), so the schematic of the shifter no longer orders its own edges; this stays open in signoff/pending. The fall at ss is still within 0.11 ns of the 7 ns limit at ncode 6, which the pull-down table's higher fall aim addresses.
