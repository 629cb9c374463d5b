# strongarm offset above 10 mV

With a 1/0.5 um input pair and 1/0.15 um latch devices, vclass at tt with 4 mismatch samples moved the clocked boundaries from the DC ones by a sigma of 38 mV (low) and 32 mV (high) in VDDIO, which is about 15 to 18 mV at the comparator input.

The input pair is now 2/0.5 um and the latch devices 1/0.3 um, with the input capacitors raised to keep the kick near 3.5 mV. The same run then gave 36 mV and 26 mV in VDDIO, about 11 to 17 mV at the input. Four samples give a coarse sigma, and they did not show the 10 mV target met.

The input pair is now 8/0.5 um, the latch devices 2/0.5 um, the tail 4/0.15 um and the precharge devices 1/0.15 um, and both sides carry identical loads. vclass at tt with 16 mismatch samples then gave a sigma of 13.6 mV (low) and 16.0 mV (high) for the difference between clocked and DC boundaries, which is 6.5 mV and 7.0 mV at the comparator input. The clocked boundaries spread over 3.119 to 3.171 V and 3.428 to 3.505 V.

The det_offset bench, which bisects each comparator's input offset at a 1.5 V common mode, then gave a sigma of 14.7 mV (low) and 8.6 mV (high) at ss and 9.2 mV and 6.0 mV at ff over 16 samples (runs made before commit 54a5a5a).

## Cause

Each device's threshold was shifted by 10 mV in turn at ss, without mismatch. The latch NMOS moved the offset by 2.1 mV per mV of shift, the input pair by 1.0 mV and every other device by under 0.05 mV. With the kit's matching constants this predicts 13.3 mV, of which 13.0 mV comes from the latch NMOS. The 4/0.15 um tail pulled the tail node to ground within 0.4 ns of the strobe, so both diff nodes fell to ground before the latch NMOS turned on. The input pair was then in triode with no integration gain, and the latch NMOS made the decision. At 2 mV of input the latch nodes fell together for 2 ns and both decide nodes rose before the latch split.

## Attempts

A weaker tail keeps the input pair at low overdrive while the diff nodes discharge. The threshold sensitivities predicted 6.1 mV at ss with a 2/1 um tail, 4.7 mV with 1/1 um and 3.9 mV with 0.5/1 um, whose decision took 3.7 ns at 2 mV of input. A 4/0.5 um latch NMOS on the 1/1 um tail predicted 3.3 mV, but it lifted the latch node at reset to 2.19 V at ff (det_class), so the latch stays at 2/0.5 um. These scratch runs are in run made before commit 54a5a5a

The tail does not change the kick, because the input pair's channel charge is the same once the tail node reaches ground. PMOS isolation switches gated by CLK now sit between each input and its gate, so they open on the strobe before the slow tail draws that charge, and a hold capacitor on each gate takes it.

| Attempt | Sizes | det_offset low, high at ss | det_offset low, high at ff | Kick at ss, ff (det_class) | Runs |
|---|---|---|---|---|---|
| 1 | tail 1/1 um, switches 1/0.15 um, hold 16 x 16 um, port 32 x 32 um | 4.75 mV, 5.62 mV | 2.08 mV, 3.41 mV | 0.59 mV, 1.36 mV | runs made before commit 54a5a5a |
| 2 | as 1, hold and port 22.6 x 22.6 um each | 4.80 mV, 5.69 mV | 2.08 mV, 3.41 mV | 0.65 mV, 1.54 mV | runs made before commit 54a5a5a |

Attempt 1 added 0.5 pF to each input, and the string's settling at tt, 0 C, 3.0 V rose from 430 us to 540 us (det_settle, run made before commit 54a5a5a), a rise that would take the 35 ms at sf past the 40 ms reset. Attempt 2 splits the first cut's 2 pF equally between port and hold capacitors. det_settle then gives 433 us at tt and 35.0 ms at sf, 0 C, 3.0 V (a2_settle_tt, a2_settle_sf). The classes read right at tt, ss, ff, sf and fs (det_class), det_stress at ff stays at 2.153 V on the detector's top switch with 1.98 V as the comparator's largest (a2_stress_ff), and each strobe draws 190 fC at ss and 199 fC at ff against 186 fC and 313 fC before.

Every figure in this note is from the schematic; no layout is drawn yet.
