# Output cascode at the start of a rise at VDDIO 3.6 V

At the first rise after a settled low pad, the PMOS cascode of an enabled unit (output_stage XM8 and XM14 at code 2) carries 2.35 V from drain to source at sf, 1.62 V, 3.6 V, 0 C and 2.31 V at ss (core_stress, schematic). The pad is still near ground while up_mid rises to VP plus the cascode's source-gate voltage at the edge current, and the cascode's well on VDDIO adds body effect at slow PMOS and cold. A single cascode swept alone (pad at 0.05 V, VP at 1.548 V, sf, 0 C) needs up_mid at:

| Current per unit | 0.1 mA | 0.3 mA | 1 mA | 3 mA |
|---|---|---|---|---|
| Well on VDDIO | 2.153 V | 2.204 V | 2.273 V | 2.358 V |
| Well on its source | 1.932 V | 1.996 V | 2.083 V | 2.195 V |

An edge needs several milliamps a unit, so the cascode as drawn cannot stay under 2.15 V there. VP cannot go lower, because the cascode's gate-to-well voltage (VDDIO less VP, 2.05 V at 3.6 V) is at its own limit.

Each attempt below was run on the schematic (runs made before commit e6915c8), with the idle current of core_idle at ff, 1.98 V, 3.6 V, 70 C (baseline 5.23 uA pad low, 4.80 uA pad high) and core_slew at code 7 at ss and sf, 1.62 V, 3.0 V, 0 C.

| Change | output_stage XM8 at sf, ss (V) | What broke |
|---|---|---|
| Well on up_mid | 2.200, 2.160 | pad-low idle 14.5 uA, because the VN keeper feeds the leaky cascode; off units' up_mid then rests at 1.39 V and the switch sees 2.21 V at ff and 2.26 V at fs, 70 C |
| Well on up_mid, VN keeper 20 um long, with the two-diode clamp bias of the clamp bias note | 2.182 at sf | pad-low idle 5.97 uA, switch still 2.27 to 2.28 V at ff and fs, 70 C |
| Separate well node, pulled to up_mid by a PMOS gated by PG and to VDDIO by a weak one (three sizes) | 2.28 to 2.32 at sf | the pad pushes an off unit's well to 3.9 to 4.5 V (gate-to-well 2.34 to 2.89 V), or the well lags up_mid by 0.7 V |
| The same with a 200 um lvt PMOS | 2.284, 2.241 | pad-low idle 137 uA; falling-edge margin -0.57 and -0.90 ns |
| Cascode twice as wide, well on VDDIO | 2.299, 2.256 | rise slew -7%, fall slew -10%, fall delay +11% |
| 70 or 150 Ohm poly resistor from each cascode drain to the pad | 2.247 to 2.181 | rise slew -5 to -11% |
| VP 0.1 V lower | 2.259 at sf | cascode gate-to-well 2.15 V |

None was adopted. A cascode well moved to its source leaks 0.45 to 1.8 uA a unit at fast PMOS and 70 C against an idle budget of a few tenths of a microamp for all seven units, and a well switched during the edge holds about 0.43 pF a unit, which takes about 1.7 mA switched before the pull-up turns on. A fix needs a drive for the cascode wells from the predriver during the break-before-make gap, or a softened start of the rise at high VDDIO (about 1.4 ns more rise delay at code 7 by estimate), and both reach beyond the output stage.
