# Output cascode at the first rise: soft start and well drive

At the first rise after a settled low pad, up_mid rises to VP plus the source-gate voltage of a cascode whose well is on VDDIO, with about 1.4 V of body bias, while the pad is still at ground. The cascodes of the enabled units (output_stage XM8 and XM14 at code 2) then carry 2.348 V from drain to source at sf, 1.62 V, 3.6 V, 0 C and 2.307 V at ss (core_stress, schematic).

## Soft start

A res_high_po resistor 0.35 um wide in series with each switch gate, with an lvt PMOS diode (2 by 0.35 um) across it for a fast release, slows the fall of the switch gate. The first-rise stimulus of core_first_rise gave the following on the schematic at sf, 1.62 V, 3.6 V, 0 C, and at tt, 1.8 V, 3.3 V, 25 C for the last two columns.

| Gate resistor | XM8 at code 2 | Unit 0 cascode at code 7 | Rise delay at code 7 | Rise delay at tt, code 4 | PG to pad at tt, code 4 |
|---|---|---|---|---|---|
| none | 2.348 V | 2.339 V | 3.43 ns | 4.65 ns | 2.99 ns |
| 2 um (3.0 kOhm) | 2.320 V | 2.303 V | 3.96 ns | 5.38 ns | 3.81 ns |
| 6 um (6.9 kOhm) | 2.296 V | 2.278 V | 4.65 ns | 6.32 ns | 4.77 ns |
| 12 um (12.9 kOhm) | 2.276 V | 2.258 V | 5.57 ns | | |

The gate resistor delays the start of conduction by the time the gate needs to fall through one threshold, so the delay grows faster than the stress falls. The stress cannot come down by much in any case. The cascode alone needs up_mid at 2.153 V with 0.1 mA and 2.204 V with 0.3 mA a unit at sf, 0 C (see "Output cascode at the start of a rise at VDDIO 3.6 V"), so each unit must stay near 0.1 mA until the pad has risen by about 0.1 V. At code 2 that current charges 20 pF at 0.01 V/ns, which is far outside the 3.2 ns that the rise budget gives from PG to the pad at 50%. The soft start was therefore not adopted.

## Well drive

Each cascode was given its own n-well, pulled to up_mid by an lvt PMOS gated by PG (10 to 80 um wide) and held at VDDIO by a PMOS gated by up_mid (1 to 2 um wide). XM8 then carried 2.32 V with a 10 um pull-down, 2.29 V with 40 um and 2.25 V with 40 um and the 6 um soft start, on the schematic with core_first_rise's stimulus at sf, 0 C, code 2. The well lagged up_mid by about 0.65 V through the edge, because the pull-down device has little gate drive once the well is within a volt of PG. When the other units drove the pad high, the pad's coupling through the drain junction lifted an off unit's well to about 4.1 V (cascode gate-to-well 2.58 V). A well tied to up_mid gives 2.200 V, and 2.126 V with the 6 um soft start above, but that tie costs the idle current given in "Output cascode at the start of a rise at VDDIO 3.6 V". A well drive therefore needs a timing signal in the break-before-make gap and a strong hold of an off unit's well, which the output stage does not have.

## Drain resistor

A res_high_po_5p73 resistor, 0.6 um long (about 107 Ohm), now sits between each cascode drain (up_drain) and the pad. While the pad is still low, the unit current's drop across it is taken from the cascode's drain-source voltage. The fall path does not pass through it. up_mid less PAD is shared between the cascode and the resistor, so the table gives both. The kit's generator draws the resistor 0.5 um long with a sliver that fails the high-resistance poly width rule, so 0.6 um is the shortest clean length.

| core_stress, code 2, schematic | sf, 1.62 V, 3.6 V, 0 C | ss, 1.62 V, 3.6 V, 0 C | ff, 1.98 V, 3.6 V, 70 C | fs, 1.62 V, 3.6 V, 70 C |
|---|---|---|---|---|
| cascode drain-source, before | 2.348 V | 2.307 V | 2.054 V | 2.003 V |
| cascode drain-source, after | 2.235 V | 2.190 V | 1.906 V | 1.855 V |
| up_mid less PAD, after | 2.360 V | 2.321 V | 2.067 V | 2.018 V |

At code 7, core_first_rise gives 2.241 V on the cascode at sf and 2.195 V at ss (1.62 V, 3.6 V, 0 C, schematic), against 2.339 V at sf before. core_slew gives 8 to 10% less rise slew at codes 2, 4 and 7 at tt (1.8 V, 3.3 V, 25 C) and at sf (1.62 V, 3.6 V, 0 C), 0.03 to 0.05 ns more rise delay, and 1 to 4% less fall slew, so the code table must be refitted to the new sweep. VN and VP move as before on core_stress (42.8 and 43.2 mV at sf).

| core_slew, schematic | Code | Rise slew before | after | PG to pad at 50% before | after | Pull-up current rate |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 3.3 V, 25 C | 2 | 0.321 V/ns | 0.289 V/ns | 5.17 ns | 5.22 ns | 17.1 mA/ns |
| | 4 | 0.602 V/ns | 0.550 V/ns | 2.99 ns | 3.02 ns | 24.3 mA/ns |
| | 7 | 1.090 V/ns | 0.990 V/ns | 1.81 ns | 1.84 ns | 45.9 mA/ns |
| sf, 1.62 V, 3.6 V, 0 C | 2 | 0.341 V/ns | 0.311 V/ns | 5.36 ns | 5.41 ns | 16.2 mA/ns |
| | 4 | 0.659 V/ns | 0.606 V/ns | 3.03 ns | 3.06 ns | 23.5 mA/ns |
| | 7 | 1.188 V/ns | 1.083 V/ns | 1.87 ns | 1.89 ns | 44.1 mA/ns |

The pull-up current rate (didt_pullup) is the same before and after. The drawn core holds the seven resistors beside the cascodes, and on the extracted core core_stress gives 2.236 V on XM8 and XM14 at sf, 1.62 V, 3.6 V, 0 C (up_mid less PAD 2.354 V). The driver bench on the extracted core at tt calibrates to codes 4 and 5 and gives 0.639 V/ns rise slew, 0.684 V/ns fall slew, 5.79 ns rise and 6.01 ns fall delay, and a VDDIO current rate of 24.2 mA/ns at the rising edges.

This failure is still open. The cascode is 35 mV over the 2.2 V limit at sf, 0 C, 3.6 V, and the pull-up current still rises at about twice the rate of the kit's GPIO at code 7. Figures not marked as extracted are from the schematic.
